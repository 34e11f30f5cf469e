#!/usr/bin/env python3
import math
import re
import sys
import tempfile
from collections import Counter
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import handmodel, kit, spice  # noqa: E402

NETLIST = ROOT / "build/gmc_cell/gmc_cell.spice"
TABLES = ROOT / "build/char"
FREQUENCY = 1e7  # above the flicker corner, below the output pole's effect on the input-referred floor


def deck(corner, text):
    return "\n".join([
        "* thermal noise floor of gmc_cell, one summary point", *corner.library_lines(), f".temp {corner.temp}",
        text, f"vdd vdda 0 {corner.vdd}", "vcm vcm 0 0.5", "vip inp 0 dc 0.5 ac 1", "vin inn 0 dc 0.5",
        "xdut inp inn outp outn outp outn vcm vdda 0 gmc_cell", "cl1 outp 0 1p", "cl2 outn 0 1p",
        ".nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8 v(xdut.cb)=0.8", ".control",
        f"noise v(outp,outn) vip dec 1 {FREQUENCY:g} {FREQUENCY:g} 1", "setplot noise1", "print all",
        ".endc", ".end"]) + "\n"


def main():
    corner = kit.corners()["tt"]
    text = NETLIST.read_text()
    with tempfile.TemporaryDirectory() as folder:
        log = spice.run(deck(corner, text), Path(folder)).log
    totals = Counter()
    output = None
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M):
        if name == "inoise_spectrum":
            output = float(value)
        match = re.match(r"onoise\.m\.xdut\.x(\w+?)(?:_\d+)?\.m\S+\.id$", name)
        if match:
            totals[match.group(1)] += float(value) ** 2
    if output is None or not totals:
        sys.exit("the noise run printed no input density or no device contribution")
    result = handmodel.folded_cascode(handmodel.Tables(corner, TABLES), text)
    gm1 = result.points["m1"].gm
    division = result.figures["gm_us"] * 1e-6 / gm1
    four_kt = 4 * handmodel.BOLTZMANN * (corner.temp + 273.15)
    total = sum(totals.values())
    print(f"# Output of studies/noise_split.py, run on {date.today()} at tt: channel thermal noise of each device "
          f"at {FREQUENCY / 1e6:g} MHz, input-referred floor {output * 1e9:.2f} nV/rtHz")
    print(f"{'device':8s} {'share':>7s} {'gamma':>6s}")
    for key, variance in totals.most_common(6):
        share = variance / total
        gamma = ""
        if key in ("m1", "m2", "m3", "m4", "m9", "m10"):
            point = result.points[{"m2": "m1", "m4": "m3", "m10": "m9"}.get(key, key)]
            # the input-referred share of one device, back to its drain current noise
            weight = gm1 ** 2 * (division ** 2 if key in ("m9", "m10") else 1.0)
            gamma = f"{share * output ** 2 * weight / (four_kt * point.gm):6.2f}"
        print(f"{key:8s} {100 * share:6.1f}% {gamma:>6s}")


if __name__ == "__main__":
    main()
