import argparse
import sys
from pathlib import Path

from . import kit, netlist

NOT_BUILT = {
    "char": "device characterisation is not built yet (signoff/pending: keigm:char)",
    "size": "the sizer is not built yet (signoff/pending: keigm:size)",
    "verify": "verify is not built yet (signoff/pending: keigm:verify)",
    "views": "the views are not built yet (signoff/pending: keigm:views)",
}


def _netlist(arguments):
    target = netlist.write(arguments.sizes, arguments.out)
    print(f"wrote {target}")


def _layout(arguments):
    from . import layout
    from .layout.geometry import UNIT_UM
    plan, files = layout.build(arguments.build_dir)
    width, height = plan.size.width * UNIT_UM, plan.size.height * UNIT_UM
    print(f"keigm layout: {len(plan.footprints)} devices, {width:.2f} x {height:.2f} um")
    for kind, path in files.items():
        print(f"  {kind}: {path}")


def _not_built(arguments):
    print(f"keigm {arguments.command}: {NOT_BUILT[arguments.command]}", file=sys.stderr)
    return 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="keigm", description="gm/ID sizing, layout and sign-off of gmc_cell")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render the cell netlist from adopted sizes")
    command.add_argument("sizes", nargs="?", default="design/gmc_cell/sizes.toml")
    command.add_argument("--out", default="build/gmc_cell")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write the Magic layout of a built cell")
    command.add_argument("build_dir", nargs="?", default="build/gmc_cell")
    command.set_defaults(run=_layout)

    for name in NOT_BUILT:
        command = commands.add_parser(name, help=f"not built yet: {NOT_BUILT[name]}")
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(run=_not_built)

    arguments = parser.parse_args(argv)
    from .layout.geometry import LayoutError
    try:
        return arguments.run(arguments) or 0
    except (kit.KitError, netlist.SizesError, LayoutError) as error:
        print(f"keigm {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
