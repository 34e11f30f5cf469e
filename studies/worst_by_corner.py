#!/usr/bin/env python3
import csv
import re
import statistics
import sys
from pathlib import Path

ROWS = [  # row, heading, worst is the least
    ("dc_gain", "dc_gain (dB)", True),
    ("unity_gain_frequency", "unity_gain_frequency (MHz)", True),
    ("phase_margin", "phase_margin (deg)", True),
    ("cmfb_phase_margin", "cmfb_phase_margin (deg)", True),
    ("cmfb_loop_gain", "CMFB loop gain at DC (dB)", True),
    ("total_current", "total_current (uA)", False),
    ("cm_error", "cm_error (mV, stretch)", False),
    ("psrr_vdd_diff", "psrr_vdd_diff (dB)", True),
    ("cmrr_low_frequency", "CMRR at 1 kHz (dB)", True),
    ("cmrr_1mhz", "CMRR at 1 MHz (dB)", True),
    ("offset_worst", "offset, worst absolute (mV)", False),
    (("swing_margin", "swing_low_supply"), "swing (Vppd, 40 dB)", True),
]
NOMINAL = [  # rows of one nominal value per corner
    ("offset_sigma", "offset sigma of 30 samples (mV, stretch)"),
    ("input_noise", "input noise at 1 MHz, nominal (nV/rtHz, stretch)"),
    ("swing", "swing, nominal (Vppd, stretch)"),
]
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs")


def read(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found = re.fullmatch(r"(\w+)(?: sample \d+|, sigma of 30 samples)?", record["where"])
            if not found or (" sample " not in record["where"] and record["row"] not in dict(NOMINAL)):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"{path}: unparsed value {record['value']!r} for {record['row']} at {record['where']}")
            values.setdefault((record["row"], found[1]), []).append(value)
    return values


def table(values):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, heading, least in ROWS:
        cells = []
        for corner in CORNERS:
            names = row if isinstance(row, tuple) else (row,)
            samples = next((values[name, corner] for name in names if (name, corner) in values), None)
            if not samples:
                sys.exit(f"no samples of {row} at {corner}")
            if len(samples) != 30:
                sys.exit(f"{row} at {corner} has {len(samples)} samples, not 30")
            cells.append(f"{(min if least else max)(samples):.3g}")
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    for row, heading in NOMINAL:
        cells = []
        for corner in CORNERS:
            samples = values.get((row, corner))
            if not samples or len(samples) != 1:
                sys.exit(f"{row} at {corner} has no single value")
            cells.append(f"{samples[0]:.3g}")
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    current = [(corner, values[("total_current", corner)]) for corner in CORNERS]
    lines.append("| total_current sigma (% of mean) | " + " | ".join(
        f"{100 * statistics.stdev(samples) / statistics.mean(samples):.2f}" for _, samples in current) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gmc_cell/spec/values.csv")
    if not path.is_file():
        sys.exit(f"{path} is missing: run signoff first")
    print(table(read(path)))
