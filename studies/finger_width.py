#!/usr/bin/env python3
import sys
import tempfile
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import kit, spice  # noqa: E402

WIDTHS = (0.5, 1, 2, 3.9, 4.1, 5, 6.9, 7.1, 10, 15, 28.8, 50)
# one bias per device, in moderate inversion near the folding sources and sinks of gmc_cell
DEVICES = (("pfet_01v8_lvt", 7.0, -0.55, -0.4), ("nfet_01v8_lvt", 2.0, 0.55, 0.4))


def deck(corner):
    lines = ["* finger width against ID/W, gm/ID and gds/ID", *corner.library_lines(), f".temp {corner.temp}"]
    echoes = []
    for k, width in enumerate(WIDTHS):
        for model, length, vgs, vds in DEVICES:
            name = f"x{model[0]}{k}"
            lines += [f"vg{name} g{name} 0 {vgs}", f"vd{name} d{name} 0 {vds}",
                      f"{name} d{name} g{name} 0 0 {kit.PREFIX}{model} w={width:g} l={length:g}"]
            path = f"@m.{name}.m{kit.PREFIX}{model}"
            echoes.append(f"echo point {model} {width:g} $&{path}[id] $&{path}[gm] $&{path}[gds]")
    return "\n".join([*lines, ".control", "op", *echoes, ".endc", ".end"]) + "\n"


def main():
    corner = kit.corners()["tt"]
    with tempfile.TemporaryDirectory() as folder:
        log = spice.run(deck(corner), Path(folder)).log
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != len(WIDTHS) * len(DEVICES):
        sys.exit(f"expected {len(WIDTHS) * len(DEVICES)} points, ngspice printed {len(rows)}")
    print(f"# Output of studies/finger_width.py, run on {date.today()} at tt: one finger of each width at a fixed bias")
    for model, length, vgs, vds in DEVICES:
        print(f"# {model}, L = {length:g} um, |Vgs| = {abs(vgs):g} V, |Vds| = {abs(vds):g} V")
        print(f"{'W (um)':>7s} {'ID/W (A/um)':>12s} {'gm/ID (1/V)':>12s} {'gds/ID (1/V)':>13s}")
        for name, width, current, gm, gds in rows:
            if name != model:
                continue
            current = abs(float(current))
            print(f"{float(width):7g} {current / float(width):12.4e} {float(gm) / current:12.2f} "
                  f"{float(gds) / current:13.4f}")


if __name__ == "__main__":
    main()
