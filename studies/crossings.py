#!/usr/bin/env python3
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "studies/crossings.toml"
SIGNOFF = ROOT / "signoff/gmc_cell.toml"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
RUNS = [("diff_loop", None), ("cmfb_loop", None), ("op", None), ("startup", "ramp=100n"), ("startup", "ramp=10u")]


def limits(config=SIGNOFF):
    """The tightest bound of each bench figure over the rows of the sign-off configuration and its include."""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    result = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        for key, least in (("min", True), ("max", False)):
            if key in row:
                old = result.get((bench, figure))
                tighter = old is None or (row[key] > old[1] if least else row[key] < old[1])
                result[bench, figure] = (least, row[key]) if tighter else old
    return result


def parse(output, bench, corner):
    """Least and greatest of every figure on the mismatch line of one bench at one corner."""
    line = next((line for line in output.splitlines() if re.match(rf"{bench} {corner}\b.* mismatch:", line)), None)
    if line is None:
        raise ValueError(f"no mismatch line of {bench} at {corner}")
    values = {}
    for name, low, high in re.findall(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", line.split(":", 1)[1]):
        values[name] = (float(low), float(high or low))
    if not values:
        raise ValueError(f"no figure on the mismatch line of {bench} at {corner}")
    return values


def run(bench, corner, at, schematic):
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "30"]
    if schematic:
        command.append("--schematic")
    if at:
        command += ["--at", at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"signoff sim {bench} at {corner} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    try:
        return parse(done.stdout, bench, corner)
    except ValueError as error:
        sys.exit(f"signoff sim {bench} at {corner}: {error}")


def main():
    schematic = "--extracted" not in sys.argv[1:]
    bounds = limits()
    corners = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"] if corner["name"] != "tt"]
    print("| Crossing | Bench | Figure | Worst of 30 | Design limit | Held |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        for bench, at in RUNS:
            values = run(bench, corner, at, schematic)
            for (name_bench, figure), (least, limit) in bounds.items():
                if name_bench != bench:
                    continue
                if figure not in values:
                    sys.exit(f"{bench} at {corner} printed no {figure}")
                worst = values[figure][0] if least else values[figure][1]
                held = worst >= limit if least else worst <= limit
                label = f"{bench} ({at})" if at else bench
                print(f"| {corner} | {label} | {figure} | {worst:.4g} | {'at least' if least else 'at most'} {limit} | "
                      f"{'yes' if held else 'NO'} |", flush=True)


if __name__ == "__main__":
    main()
