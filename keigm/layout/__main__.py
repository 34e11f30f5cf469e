import argparse
import sys

from . import LayoutError, build
from .geometry import UNIT_UM


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keigm.layout",
                                     description="Generate the Magic layout of a cell from its netlist.")
    parser.add_argument("build_dir", help="folder holding CELL.spice, for example build/gmc_cell")
    parser.add_argument("--sizes", help="sizes file (default design/CELL/sizes.toml)")
    args = parser.parse_args(argv)
    try:
        plan, files = build(args.build_dir, args.sizes)
    except LayoutError as error:
        print(f"keigm layout: {error}", file=sys.stderr)
        return 1
    width = plan.size.width * UNIT_UM
    height = plan.size.height * UNIT_UM
    print(f"keigm layout: {len(plan.footprints)} devices, {len(plan.tracks)} tracks, "
          f"{width:.2f} x {height:.2f} um")
    for kind, path in files.items():
        print(f"  {kind}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
