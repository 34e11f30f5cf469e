#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs")
FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")  # worst is the least of each


def worst(bench_folder):
    """Least of each figure per corner over the samples' run logs of one bench of a signoff run."""
    values = defaultdict(lambda: defaultdict(list))
    for log in Path(bench_folder).glob("*_sample_*/run.log"):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        text = log.read_text()
        for name in FIGURES:
            found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if not found:
                sys.exit(f"{log} prints no {name}")
            values[name][corner].append(float(found[1]))
    for name in FIGURES:
        for corner in CORNERS:
            if len(values[name][corner]) != 30:
                sys.exit(f"{name} at {corner} has {len(values[name][corner])} samples, not 30")
    return values


if __name__ == "__main__":
    values = worst(sys.argv[1])
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name in FIGURES:
        print(f"| {name} | " + " | ".join(f"{min(values[name][corner]):.3g}" for corner in CORNERS) + " |")
