#!/usr/bin/env python3
import re
import statistics
import sys
import tomllib
from itertools import product
from pathlib import Path

ROOT = Path(__file__).parent.parent
SAMPLES = 5  # the first samples of each corner, which both runs share


def load(config):
    """Rows and corner names of the configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found, corners = [], []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more_rows, more_corners = load(ROOT / include)
        found += more_rows
        corners += more_corners
    return found + data.get("spec", []), corners + [corner["name"] for corner in data.get("corner", [])]


def folders(row, corner):
    """Run folder names of one row at one corner: its conditions, then its samples."""
    conditions = [corner]
    for key, values in (row.get("at") or {}).items():
        conditions = [f"{name}_{key}_{value}" for name, value in product(conditions, values)]
    if not row.get("samples"):
        return conditions
    return [f"{name}_sample_{sample}" for name in conditions for sample in range(1, SAMPLES + 1)]


def figure(folder, name):
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
            if found:
                return float(found[1])
    raise ValueError(f"{folder} prints no {name}")


def worst(row, spec_folder, corners):
    """The row's worst figure over its corners on the shared samples, with where it lies."""
    bench, name = row["figure"].split(".", 1)
    least = "min" in row
    values = []
    for corner in row.get("corners", corners):
        figures = [(figure(Path(spec_folder) / bench / folder, name), folder) for folder in folders(row, corner)]
        if row.get("statistic") == "sigma":
            figures = [(statistics.stdev(value for value, _ in figures), f"{corner}, sigma of {SAMPLES}")]
        values += figures
    if not values:
        raise ValueError(f"row {row['name']} has no corners")
    return (min if least else max)(values)


def compare(config, c_folder, rc_folder):
    table = []
    rows, corners = load(config)
    benches = {bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])}
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue  # rows of the layout, such as the area
        limit = ("at least " if "min" in row else "at most ") + f"{row.get('min', row.get('max'))} {row.get('unit', '')}"
        bench = row["figure"].split(".")[0]
        wanted = [Path(rc_folder) / bench / folder for corner in row.get("corners", corners)
                  for folder in folders(row, corner)]
        if not any(path.is_dir() for path in wanted):
            table.append((row["name"], limit.strip(), *worst(row, c_folder, corners), None, f"{bench} not run with RC"))
            continue
        c_value, c_where = worst(row, c_folder, corners)
        rc_value, rc_where = worst(row, rc_folder, corners)
        table.append((row["name"] + (" (stretch)" if row.get("stretch") else ""), limit.strip(),
                      c_value, c_where, rc_value, rc_where))
    return table


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rc_every_row.py CONFIG C_SPEC_FOLDER RC_SPEC_FOLDER")
    try:
        table = compare(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"rc_every_row: {error}")
    print("| Row | Limit | C, worst | Where | RC, worst | Where | RC - C |")
    print("|---|---|---|---|---|---|---|")
    for name, limit, c_value, c_where, rc_value, rc_where in table:
        if rc_value is None:
            print(f"| {name} | {limit} | {c_value:.4g} | {c_where} | | {rc_where} | |")
            continue
        print(f"| {name} | {limit} | {c_value:.4g} | {c_where} | {rc_value:.4g} | {rc_where} | {rc_value - c_value:+.3g} |")
