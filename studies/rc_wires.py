#!/usr/bin/env python3
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent))
from keigm import spice  # noqa: E402

SHORT_OHM = 1e-3
FIGURES = ("bounce_peak_mv", "diff_peak_mv", "cm_peak_mv")
GROUPS = {"none": (), "VDDA": ("VDDA",), "VSSA": ("VSSA",), "VDDA and VSSA": ("VDDA", "VSSA"), "signals": None}


def net_of(node):
    """The net of a node of Magic's RC netlist: its name before the first '__' or '.'."""
    return re.split(r"__|\.", node, maxsplit=1)[0]


def shorted(text, nets):
    """The RC netlist with every wire resistor of the given nets at SHORT_OHM; nets None shorts every
    net but the supplies."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Rw"):
            net = net_of(words[1])
            if net != net_of(words[2]):
                raise ValueError(f"wire resistor {words[0]} joins two nets, {words[1]} and {words[2]}")
            if (net in nets) if nets is not None else (net not in ("VDDA", "VSSA")):
                line, count = f"{words[0]} {words[1]} {words[2]} {SHORT_OHM:g}", count + 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def run(sample_folder, work):
    sample_folder, work = Path(sample_folder), Path(work)
    text = (sample_folder / "cells.spice").read_text()
    deck = (sample_folder / "run.sp").read_text()
    results = {}
    for name, nets in GROUPS.items():
        folder = work / name.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        netlist, count = shorted(text, nets)
        (folder / "cells.spice").write_text(netlist)
        results[name] = count, spice.run(deck, folder, "run.sp").figures(FIGURES)
    return results


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rc_wires.py SAMPLE_FOLDER WORK_FOLDER")
    print("| Wire resistors shorted | Resistors | Bounce (mV) | Differential (uV) | Common mode (uV) |")
    print("|---|---|---|---|---|")
    for name, (count, figures) in run(*sys.argv[1:]).items():
        print(f"| {name} | {count} | {figures['bounce_peak_mv']:.4g} | {1e3 * figures['diff_peak_mv']:.4g} | "
              f"{1e3 * figures['cm_peak_mv']:.4g} |")
