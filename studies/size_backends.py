#!/usr/bin/env python3
import os
import platform
import queue
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import kit, sizing, spec  # noqa: E402

SPEC = ROOT / "specs/gmc_cell.toml"
TABLES = ROOT / "build/char"
OUT = ROOT / "build/studies/size_backends"
TRIALS = 20
WORKER_COUNTS = (8, 1)
SEED = 7


def trials_to_run(hand, spec_data):
    """The seed and its neighbours, in order, until TRIALS of them pass the hand prechecks."""
    seed_values = sizing.seed_values(hand, spec_data)
    chosen = []
    for values in [seed_values, *sizing.neighbours(seed_values, 200, SEED)]:
        trial = sizing.Trial(len(chosen), values)
        if sizing.precheck(hand, trial, spec_data.precheck):
            chosen.append(trial)
        if len(chosen) == TRIALS:
            return chosen
    sys.exit(f"only {len(chosen)} of 201 trials near the seed pass the prechecks")


def timed(backend, trials, spec_data, corners, workers):
    simulator = sizing.Simulator(spec_data, corners, OUT / backend, backend, workers, SEED)
    slots = queue.Queue()
    for slot in range(workers):
        slots.put(slot)

    def one(trial):
        slot = slots.get()
        try:
            return simulator.run(slot, trial.sizes, spec_data.corners)
        finally:
            slots.put(slot)

    start = time.monotonic()
    try:
        with ThreadPoolExecutor(workers) as pool:
            figures = list(pool.map(one, trials))
    finally:
        simulator.close()
    return time.monotonic() - start, figures, simulator.runs


def main():
    spec_data = spec.load(SPEC)
    corners = kit.corners(spec_data.limits)
    hand = sizing.Hand(corners, TABLES)
    trials = trials_to_run(hand, spec_data)

    lines = [f"# keigm size backends: the same {TRIALS} trials (the seed and its neighbours that pass the",
             f"# hand prechecks) at {', '.join(spec_data.corners)}, three benches each.",
             f"# Run by studies/size_backends.py on {date.today()}, {platform.node()}, "
             f"{len(os.sched_getaffinity(0))} cores. Session times include starting the sessions.",
             "workers  backend   runs  seconds  trials_per_minute  ratio"]
    differ = []
    for workers in WORKER_COUNTS:
        # batch first, then sessions, on the same trials and the same workers
        batch_seconds, batch_figures, batch_runs = timed("batch", trials, spec_data, corners, workers)
        session_seconds, session_figures, session_runs = timed("session", trials, spec_data, corners, workers)
        differ += [(workers, number, corner, name)
                   for number, (one, other) in enumerate(zip(batch_figures, session_figures))
                   for corner in one for name in one[corner] if one[corner][name] != other[corner][name]]
        for name, seconds, runs in (("batch", batch_seconds, batch_runs), ("session", session_seconds, session_runs)):
            ratio = f"{batch_seconds / session_seconds:6.2f}" if name == "session" else ""
            lines.append(f"{workers:7d}  {name:8s} {runs:5d} {seconds:8.1f} {60 * TRIALS / seconds:18.1f}  {ratio}")
    lines.append(f"figures that differ between the backends: {len(differ)}" + (f" {differ[:5]}" if differ else ""))
    text = "\n".join(lines) + "\n"
    (ROOT / "studies/size_backends.txt").write_text(text)
    print(text, end="")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
