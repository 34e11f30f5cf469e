#!/usr/bin/env python3
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from keigm import layout, netlist  # noqa: E402

SIZES = ROOT / "design/gmc_cell/sizes.toml"
FIXTURE = Path(__file__).parent / "gmc_cell_layout.tcl"


def main():
    with tempfile.TemporaryDirectory() as folder:
        build_dir = Path(folder) / "gmc_cell"
        netlist.write(SIZES, build_dir)
        _, files = layout.build(build_dir)
        shutil.copyfile(files["tcl"], FIXTURE)
    print(f"wrote {FIXTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
