#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gmc_cell.toml"
CORNERS = ("ss", "ss_cold", "ff_hot")
LIMIT_MV = 15.0  # the cm_error row
SAMPLES = 300


def read(path, row="cm_error"):
    """{corner: [values by sample]} of one row from signoff's values.csv; any odd line fails."""
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", record.get("where") or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                match = None
            if not match or not math.isfinite(value):
                raise ValueError(f"{path}: cannot read {record}")
            found.setdefault(match.group(1), {})[int(match.group(2))] = value
    return {corner: [samples[k] for k in sorted(samples)] for corner, samples in found.items()}


def summary(values, limit=LIMIT_MV):
    """Worst sample, count past the limit and root mean square of absolute common-mode errors."""
    if not values:
        raise ValueError("no samples")
    worst = max(range(len(values)), key=lambda k: values[k])
    return {"samples": len(values), "worst": values[worst], "worst_sample": worst + 1,
            "over": sum(1 for value in values if value > limit), "rms": math.sqrt(sum(v * v for v in values) / len(values))}


def run(corner, samples, schematic):
    command = ["signoff", "sim", CONFIG, "op", "--corner", corner, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.rstrip().splitlines()
    if done.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}: {(done.stderr or done.stdout)[-400:]}")
    table = ROOT / "build/signoff/gmc_cell.sim.op/spec/values.csv"
    values = read(table).get(corner)
    if not values or len(values) != samples:
        raise RuntimeError(f"{table} holds {len(values or [])} samples of cm_error at {corner}, not {samples}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-mode error of gmc_cell on many mismatch samples")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--schematic", action="store_true", help="the schematic instead of the extraction")
    arguments = parser.parse_args(argv)
    netlist = "schematic" if arguments.schematic else "extracted netlist"
    print(f"cm_error of gmc_cell, {arguments.samples} mismatch samples per corner, {netlist}")
    print(f"| Corner | Samples | Worst (mV) | Sample | Over {LIMIT_MV:g} mV | RMS (mV) |")
    print("|---|---|---|---|---|---|")
    total = 0
    for corner in CORNERS:
        found = summary(run(corner, arguments.samples, arguments.schematic))
        total += found["over"]
        print(f"| {corner} | {found['samples']} | {found['worst']:.2f} | {found['worst_sample']} | {found['over']} | "
              f"{found['rms']:.2f} |")
    print(f"samples over {LIMIT_MV:g} mV in all: {total}")


if __name__ == "__main__":
    sys.exit(main())
