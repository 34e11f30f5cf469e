#!/usr/bin/env python3
import json
import re
import statistics
import sys
from pathlib import Path

# Each ngspice run of the timed runs went through a wrapper that appended its user, system and
# elapsed seconds to ngspice.cpu in the run's folder. Without that file a run counts from the
# writing of its deck to the last write of its log, as on the earlier runs.
CPU_FILE = "ngspice.cpu"


def cpu_seconds(folder):
    """(seconds, measured) of the ngspice runs of one run folder: CPU from the wrapper, or else elapsed."""
    path = folder / CPU_FILE
    if path.is_file():
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not lines or any(len(words) != 3 for words in lines):
            raise ValueError(f"{path} is not lines of user, system and elapsed seconds")
        return sum(float(words[0]) + float(words[1]) for words in lines), "cpu"
    deck, log = folder / "run.sp", folder / "run.log"
    if not (deck.is_file() and log.is_file()):
        raise ValueError(f"{folder} holds neither {CPU_FILE} nor run.sp and run.log")
    return log.stat().st_mtime - deck.stat().st_mtime, "elapsed"


def benches(spec):
    """Per bench: runs, total and largest seconds of ngspice, how they were measured, and the post scripts' elapsed seconds."""
    table = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        points = [path for path in bench.iterdir() if (path / "run.sp").is_file() or (path / CPU_FILE).is_file()]
        if not points:
            continue
        seconds, kinds = zip(*(cpu_seconds(point) for point in points))
        post = [(point / "post.log").stat().st_mtime - (point / "run.log").stat().st_mtime
                for point in points if (point / "post.log").is_file() and (point / "run.log").is_file()]
        table[bench.name] = {"runs": len(points), "total": sum(seconds), "mean": statistics.fmean(seconds),
                             "largest": max(seconds), "measured": "/".join(sorted(set(kinds))), "post": sum(post)}
    return table


def elapsed(folder, log):
    """Seconds from the writing of a tool's command line to the last write of its log, or None."""
    command, written = folder / f"{log}.cmd", folder / log
    if not (command.is_file() and written.is_file()):
        return None
    return written.stat().st_mtime - command.stat().st_mtime


def faults(run):
    table = {}
    for folder in sorted(path for path in (Path(run) / "faults").iterdir() if path.is_dir() and not path.name.startswith("clean")):
        check = folder / "run" / "spec"
        simulated = benches(check) if check.is_dir() else {}
        table[folder.name] = {
            "build": elapsed(folder, "build.log"),
            "check": elapsed(folder, "run.log"),
            "command": elapsed(folder, "command.log"),
            "simulated": {name: (row["runs"], row["total"], row["measured"]) for name, row in simulated.items()},
        }
    return table


def seconds(value):
    return "" if value is None else f"{value:.0f}"


def report(run):
    run = Path(run)
    result = json.loads((run / "report.json").read_text())
    checks = result["checks"]
    print(f"verdict {result['verdict']}; spec check {checks['spec']['seconds']:.0f} s, faults check {checks['faults']['seconds']:.0f} s")
    print()
    print("| Bench | Runs | ngspice (s) | Per run (s) | Largest run (s) | Measured as | Post scripts, elapsed (s) |")
    print("|---|---|---|---|---|---|---|")
    table = benches(run / "spec")
    for name, row in table.items():
        print(f"| {name} | {row['runs']} | {row['total']:.0f} | {row['mean']:.2f} | {row['largest']:.1f} | {row['measured']} | {row['post']:.0f} |")
    print(f"| all | {sum(row['runs'] for row in table.values())} | {sum(row['total'] for row in table.values()):.0f} | | | | "
          f"{sum(row['post'] for row in table.values()):.0f} |")
    print()
    # A fault's check runs two threads on one core, so a run's elapsed time there holds its wait for the core.
    print("| Fault | Build (s) | Check or command (s) | Bench of the check: runs, ngspice (s), measured as |")
    print("|---|---|---|---|")
    for name, row in faults(run).items():
        simulated = ", ".join(f"{bench} {runs}, {total:.0f}, {kind}" for bench, (runs, total, kind) in row["simulated"].items())
        print(f"| {name} | {seconds(row['build'])} | {seconds(row['check'] if row['check'] is not None else row['command'])} | {simulated} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ci_time.py SIGNOFF_RUN_FOLDER")
    try:
        report(sys.argv[1])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"ci_time: {error}")
