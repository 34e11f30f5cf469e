#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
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


def run(bench, corner, at, schematic, cores, out=None):
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "30", "-j", str(cores)]
    if out:
        command += ["--out", str(Path(out) / "_".join(filter(None, [corner, bench, at and at.replace("=", "_")])))]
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


def arguments(argv):
    parser = argparse.ArgumentParser(prog="studies/crossings.py")
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("-j", type=int, default=2, dest="cores", help="cores for each signoff sim")
    parser.add_argument("--corners", help="these crossings only, with commas between them")
    parser.add_argument("--out", help="a folder for the runs, one subfolder per bench and crossing")
    return parser.parse_args(argv)


def chosen(names, wanted):
    """The crossings to run, in the order of the configuration; an unknown name fails."""
    if not wanted:
        return names
    picked = wanted.split(",")
    unknown = [name for name in picked if name not in names]
    if unknown:
        sys.exit(f"no crossing named {', '.join(unknown)} in {CONFIG.name}")
    return [name for name in names if name in picked]


def header(argv, commit, dirty, start):
    """The first line of the output: the command, its commit and its start."""
    state = " with uncommitted changes" if dirty else ""
    # the run folder lies outside the tree, so its path is not printed
    shown = ["FOLDER" if index and argv[index - 1] == "--out" else word for index, word in enumerate(argv)]
    shown = [re.sub(r"^--out=.*", "--out=FOLDER", word) for word in shown]
    return (f"# Output of studies/crossings.py {' '.join(shown)} at commit {commit}{state}, "
            f"started {start:%Y-%m-%d %H:%M} UTC")


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        sys.exit("studies/crossings.py: no git commit to name the run by")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    return commit.stdout.strip(), bool(status.stdout.strip())


def main():
    options = arguments(sys.argv[1:])
    schematic = not options.extracted
    bounds = limits()
    names = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"] if corner["name"] != "tt"]
    corners = chosen(names, options.corners)
    commit, dirty = revision()
    print(header(sys.argv[1:], commit, dirty, datetime.now(timezone.utc)))
    print("| Crossing | Bench | Figure | Worst of 30 | Design limit | Held |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        for bench, at in RUNS:
            values = run(bench, corner, at, schematic, options.cores, options.out)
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
