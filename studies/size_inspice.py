#!/usr/bin/env python3
import math
import multiprocessing
import os
import platform
import queue
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import kit, netlist, sizing, spec, spice  # noqa: E402

SPEC = ROOT / "specs/gmc_cell.toml"
TABLES = ROOT / "build/char"
OUT = ROOT / "build/studies/size_inspice"
TEXT = ROOT / "studies/size_inspice.txt"
TRIALS = 20
DRAWS = 1000  # neighbours of the seed at most; size_backends draws 200, which now give too few
CHUNK = 16  # draws prechecked at a time
PRECHECK_WORKERS = 2
WORKER_COUNTS = (8, 1)
BACKENDS = ("batch", "session", "inspice")
SEED = 7
TOLERANCE = 1e-6  # relative

_WORKER = {}


class StudyError(RuntimeError):
    pass


# COMPARISON

def relative(one, other):
    if one == other:
        return 0.0
    if not (math.isfinite(one) and math.isfinite(other)):
        return math.inf
    return abs(one - other) / max(abs(one), abs(other))


def compare(reference, other, tolerance=TOLERANCE):
    """Figures of other beyond tolerance from reference, and the largest difference.

    Both are lists of trials, each {corner: {figure: value}}. Returns (count, largest),
    largest being (relative difference, trial, corner, figure, reference value, other
    value) or None when there is no figure. A trial, corner or figure that one side
    lacks fails.
    """
    if len(reference) != len(other):
        raise StudyError(f"{len(reference)} trials against {len(other)}")
    count, largest = 0, None
    for number, (one, two) in enumerate(zip(reference, other)):
        if set(one) != set(two):
            raise StudyError(f"trial {number}: corners {sorted(one)} against {sorted(two)}")
        for corner in one:
            missing = set(one[corner]) ^ set(two[corner])
            if missing:
                raise StudyError(f"trial {number} {corner}: figure {', '.join(sorted(missing))} on one side only")
            for name, value in one[corner].items():
                difference = relative(value, two[corner][name])
                if difference > tolerance:
                    count += 1
                if largest is None or difference > largest[0]:
                    largest = (difference, number, corner, name, value, two[corner][name])
    return count, largest


def difference_line(backend, count, largest):
    if largest is None:
        return f"{backend}: no figures"
    difference, number, corner, name, value, other = largest
    return (f"{backend}: {count} figures beyond {TOLERANCE:g} relative of batch, largest {difference:.3g} "
            f"(trial {number} {corner} {name}: {value:.12g} against {other:.12g})")


# TRIALS

def _start_precheck(corners, limits):
    _WORKER.update(hand=sizing.Hand(corners, TABLES), limits=limits)


def _precheck(values):
    trial = sizing.Trial(0, values)
    passed = sizing.precheck(_WORKER["hand"], trial, _WORKER["limits"])
    return trial.sizes if passed else None


def trials_to_run(spec_data, corners):
    """The seed and its neighbours, in order, until TRIALS of them pass the hand prechecks;
    the trials and the number of draws prechecked."""
    hand = sizing.Hand(corners, TABLES)
    seed_values = sizing.seed_values(hand, spec_data)
    draws = [seed_values, *sizing.neighbours(seed_values, DRAWS, SEED)]
    chosen = []
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(PRECHECK_WORKERS, mp_context=context, initializer=_start_precheck,
                             initargs=(corners, spec_data.precheck)) as pool:
        for start in range(0, len(draws), CHUNK):
            chunk = draws[start:start + CHUNK]
            for number, (values, sizes) in enumerate(zip(chunk, pool.map(_precheck, chunk)), start):
                if sizes is not None:
                    chosen.append(sizing.Trial(len(chosen), values, sizes=sizes))
                if len(chosen) == TRIALS:
                    return chosen, number + 1
    raise StudyError(f"only {len(chosen)} of {len(draws)} trials near the seed pass the prechecks")


# INSPICE

def _start_inspice(root, slots, seed):
    """One libngspice per process, in a run folder whose .spiceinit carries signoff's settings."""
    folder = Path(root) / f"worker{slots.get()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spice.write_spiceinit(folder, seed)
    # libngspice reads .spiceinit at its start, from the current folder or HOME
    os.chdir(folder)
    os.environ["HOME"] = str(folder)
    os.environ["OMP_NUM_THREADS"] = "1"
    from InSpice.Spice.NgSpice.Shared import NgSpiceShared
    ngspice = NgSpiceShared.new_instance()
    variables = dict(line.split("\t", 1) for line in ngspice.exec_command("set").splitlines() if "\t" in line)
    for line in (*spice.SPICEINIT, f"set rndseed={seed}"):
        name, _, value = line[len("set "):].partition("=")
        if variables.get(name.strip(), "").strip() != value.strip():
            raise spice.SpiceError(f"{folder}: libngspice has {name}={variables.get(name)!r}, not {value!r}")
    _WORKER.update(ngspice=ngspice, folder=folder)


def _run_deck(bench, deck_text):
    """Source one deck in this process's libngspice; the output as a spice.Run."""
    from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError
    ngspice, folder = _WORKER["ngspice"], _WORKER["folder"]
    deck = folder / f"{bench}.sp"
    deck.write_text(deck_text)
    # InSpice raises on any standard error line it does not know, blank ones included, so
    # the log is judged by the batch runner's own check instead.
    try:
        ngspice.exec_command(f"source {deck.name}")
    except NgSpiceCommandError:
        pass
    log, notes = ngspice.stdout, ngspice.stderr
    (folder / f"{bench}.log").write_text(log + "\n* STANDARD ERROR\n" + notes)
    try:
        ngspice.exec_command("remcirc")
        ngspice.exec_command("destroy all")
    except NgSpiceCommandError:
        pass
    spice.check(deck, notes + "\n" + log, 0)
    return spice.Run(deck, log, notes)


def _inspice_trial(runs):
    """(corner, bench, deck text, figure names) runs of one trial; {corner: {bench.figure: value}}."""
    result = {}
    for corner, bench, deck_text, names in runs:
        values = _run_deck(bench, deck_text).figures(names)
        result.setdefault(corner, {}).update({f"{bench}.{name}": values[name] for name in names})
    return result


def inspice_map(trials_runs, root, workers, seed=SEED):
    """Each trial's runs in a pool of worker processes, one libngspice each."""
    context = multiprocessing.get_context("fork")
    slots = context.Queue()
    for slot in range(workers):
        slots.put(slot)
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_inspice,
                             initargs=(str(root), slots, seed)) as pool:
        return list(pool.map(_inspice_trial, trials_runs))


def inspice_runs(trial, spec_data, corners, benches):
    params, subcircuit = netlist.render_parametric(trial.sizes)
    return [(name, bench, sizing.corner_deck(text, corners[name], spec_data.load_pf, params, subcircuit),
             sizing.FIGURES[bench])
            for name in spec_data.corners for bench, text in benches.items()]


# TIMING

def timed(backend, trials, spec_data, corners, workers):
    if backend == "inspice":
        benches = sizing.Simulator(spec_data, corners, OUT / backend, "batch").benches
        jobs = [inspice_runs(trial, spec_data, corners, benches) for trial in trials]
        start = time.monotonic()
        figures = inspice_map(jobs, OUT / backend, workers)
        return time.monotonic() - start, figures, sum(len(job) for job in jobs)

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


def load():
    return " ".join(f"{value:.1f}" for value in os.getloadavg())


def main():
    try:
        import InSpice
    except ImportError as error:
        sys.exit(f"size_inspice: InSpice cannot be imported ({error})")
    spec_data = spec.load(SPEC)
    corners = kit.corners(spec_data.limits)
    trials, drawn = trials_to_run(spec_data, corners)

    lines = [f"# keigm size backends with InSpice {InSpice.__version__} on libngspice: the same {TRIALS} trials",
             f"# (the seed and the first of {drawn - 1} neighbours that pass the hand prechecks) at "
             f"{', '.join(spec_data.corners)}, three benches each.",
             f"# Run by studies/size_inspice.py on {date.today()}, {platform.node()}, "
             f"{len(os.sched_getaffinity(0))} cores. Session and InSpice times include their start.",
             "workers  backend   runs  seconds  trials_per_minute  ratio  load_average"]
    failed = False
    for workers in WORKER_COUNTS:
        results = {}
        for backend in BACKENDS:
            before = load()
            results[backend] = timed(backend, trials, spec_data, corners, workers)
            seconds, _, runs = results[backend]
            ratio = f"{results['batch'][0] / seconds:6.2f}" if backend != "batch" else " " * 6
            lines.append(f"{workers:7d}  {backend:8s} {runs:5d} {seconds:8.1f} {60 * TRIALS / seconds:18.1f}  "
                         f"{ratio}  {before}")
            print(lines[-1], flush=True)
        for backend in BACKENDS[1:]:
            count, largest = compare(results["batch"][1], results[backend][1])
            failed |= count > 0
            lines.append(f"{workers} workers, " + difference_line(backend, count, largest))
    text = "\n".join(lines) + "\n"
    TEXT.write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
