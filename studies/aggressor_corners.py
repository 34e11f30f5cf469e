#!/usr/bin/env python3
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs")
FIGURES = ("diff_peak_mv", "bounce_peak_mv", "cm_peak_mv")
SAMPLES = 30


def read(bench_folder):
    """Figures of every sample of one aggressor run, keyed by corner and sample number."""
    runs = {corner: {} for corner in CORNERS}
    for log in Path(bench_folder).glob("*_sample_*/run.log"):
        corner, sample = log.parent.name.rsplit("_sample_", 1)
        if corner not in runs:
            continue
        text = log.read_text()
        figures = {}
        for name in FIGURES:
            found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if not found:
                raise ValueError(f"{log} prints no {name}")
            figures[name] = float(found[1])
        runs[corner][int(sample)] = figures
    for corner in CORNERS:
        if len(runs[corner]) != SAMPLES:
            raise ValueError(f"{corner} has {len(runs[corner])} samples of the aggressor bench, not {SAMPLES}")
    return runs


def worst(runs):
    """Per corner: the sample with the largest differential disturbance, and the largest bounce and common mode."""
    table = {}
    for corner in CORNERS:
        samples = runs[corner]
        number = max(samples, key=lambda sample: samples[sample]["diff_peak_mv"])
        table[corner] = {
            "sample": number,
            "diff_uv": 1e3 * samples[number]["diff_peak_mv"],
            "bounce_mv": max(figures["bounce_peak_mv"] for figures in samples.values()),
            "cm_uv": 1e3 * max(figures["cm_peak_mv"] for figures in samples.values()),
        }
    return table


if __name__ == "__main__":
    try:
        table = worst(read(sys.argv[1]))
    except (IndexError, ValueError) as error:
        sys.exit(f"aggressor_corners: {error}")
    print("| Corner | Worst differential (uV) | Its sample | Largest bounce on VDDA (mV) | Largest common mode (uV) |")
    print("|---|---|---|---|---|")
    for corner, row in table.items():
        print(f"| {corner} | {row['diff_uv']:.3g} | {row['sample']} | {row['bounce_mv']:.3g} | {row['cm_uv']:.3g} |")
