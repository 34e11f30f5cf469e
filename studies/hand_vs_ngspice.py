#!/usr/bin/env python3
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import handmodel, kit  # noqa: E402

CONFIG = "signoff/gmc_cell.toml"
NETLIST = ROOT / "build/gmc_cell/gmc_cell.spice"
TABLES = ROOT / "build/char"
CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = [("dc_gain_db", "diff_loop", "dc_gain_db", "dB"), ("ugf_mhz", "diff_loop", "ugf_mhz", "MHz"),
        ("pm_deg", "diff_loop", "pm_deg", "deg"), ("total_ua", "op", "total_ua", "uA")]


def nominal(bench, corner):
    """The figures of one nominal schematic run of a sign-off bench."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = re.search(rf"^{bench} {corner}: (.+)$", done.stdout, re.M)
    if done.returncode != 0 or not line:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return {name.strip(): float(value) for name, value in (item.split("=") for item in line.group(1).split(","))}


def main():
    if not NETLIST.is_file():
        sys.exit(f"{NETLIST} is missing; run make netlist and make char-ci first")
    text = NETLIST.read_text()
    corners = kit.corners()
    print(f"# Output of studies/hand_vs_ngspice.py, run on {date.today()}: the hand model on the tables of "
          f"make char-ci against one nominal schematic run of each sign-off bench (signoff sim --samples 0).")
    print(f"{'corner':8s} {'figure':11s} {'hand':>9s} {'ngspice':>9s} {'difference':>11s}")
    for name in CORNERS:
        result = handmodel.folded_cascode(handmodel.Tables(corners[name], TABLES), text)
        simulated = {bench: nominal(bench, name) for bench in ("diff_loop", "op")}
        for figure, bench, printed, unit in ROWS:
            hand, value = result.figures[figure], simulated[bench][printed]
            difference = f"{hand - value:+.2f} {unit}" if unit in ("dB", "deg") else f"{100 * (hand / value - 1):+.1f} %"
            print(f"{name:8s} {figure:11s} {hand:9.3f} {value:9.3f} {difference:>11s}")
        missed = [f"{key} {margin:.3f} V" for key, margin, limit in result.violations()]
        print(f"{name:8s} headroom under {handmodel.CMFB_HEADROOM:g} V on CMFB devices: {', '.join(missed) or 'none'}")


if __name__ == "__main__":
    main()
