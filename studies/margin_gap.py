#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent
FACTOR = 1.2  # over the measured gap, for another draw and a design near the adopted one

# spec row: (figure of the nominal run, row of the signoff run, sense, project row that sets the base or None)
ROWS = {
    "dc_gain": ("diff_loop.dc_gain_db", "dc_gain", "min", "dc_gain_margin"),
    "unity_gain_frequency": ("diff_loop.ugf_mhz", "unity_gain_frequency", "min", "ugf_margin"),
    "phase_margin": ("diff_loop.pm_deg", "phase_margin", "min", None),
    "cmfb_phase_margin": ("cmfb_loop.pm_deg", "cmfb_phase_margin", "min", "cmfb_phase_margin_design"),
    "total_current": ("op.total_ua", "total_current", "max", "current_margin"),
}
NOMINAL_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def nominal(text, corners):
    """Figures of a signoff sim run without mismatch, as {(bench.figure, corner): value}."""
    found = {}
    for line in text.splitlines():
        match = NOMINAL_LINE.match(line)
        if not match or match[2] not in corners or "=" not in match[3]:
            continue
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            found[f"{match[1]}.{name}", match[2]] = float(value)
    return found


def worst_sample(values_csv, row, sense):
    values = []
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == row:
                values.append((float(entry["value"]), entry["where"]))
    if not values:
        raise ValueError(f"{values_csv} has no values of row {row}")
    return (min if sense == "min" else max)(values)


def bases(config, limits):
    """The bar each spec row is held to: the project row's where one exists, else the locked limit."""
    found = {}
    for path in (limits, config):
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[entry["name"]] = entry.get("min", entry.get("max"))
    return found


def gaps(nominal_text, values_csv, spec_path, config=ROOT / "signoff/gmc_cell.toml",
         limits=ROOT / "signoff/gmc_cell.limits.toml"):
    spec = tomllib.loads(Path(spec_path).read_text())
    corners = spec["corners"]
    bars = bases(config, limits)
    found = nominal(nominal_text, corners)
    table = []
    for name, (figure, row, sense, project) in ROWS.items():
        figures = [(found.get((figure, corner)), corner) for corner in corners]
        if any(value is None for value, _ in figures):
            raise ValueError(f"the nominal run lacks {figure} at a sizing corner ({', '.join(corners)})")
        schematic, corner = (min if sense == "min" else max)(figures)
        extracted, where = worst_sample(values_csv, row, sense)
        gap = schematic - extracted if sense == "min" else extracted - schematic
        base = bars[project] if project else bars[row]
        locked = bars[row]
        margin = (base - locked if sense == "min" else locked - base) + FACTOR * max(gap, 0.0)
        table.append(dict(row=name, schematic=schematic, corner=corner, extracted=extracted, where=where,
                          gap=gap, base=base, locked=locked, margin=margin))
    return table


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: margin_gap.py NOMINAL_LOG VALUES_CSV SPEC")
    try:
        table = gaps(Path(sys.argv[1]).read_text(), sys.argv[2], sys.argv[3])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"margin_gap: {error}")
    print(f"| Row | Nominal schematic, worst sizing corner | Worst extracted sample | Gap | Bar | Margin over the locked limit ({FACTOR} x gap over the bar) |")
    print("|---|---|---|---|---|---|")
    for entry in table:
        print(f"| {entry['row']} | {entry['schematic']:.4g} ({entry['corner']}) | {entry['extracted']:.4g} ({entry['where']}) "
              f"| {entry['gap']:.3g} | {entry['base']:g} | {entry['margin']:.3g} |")
