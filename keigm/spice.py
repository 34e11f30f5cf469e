import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SEED = 7
MAX_RUNS = 2000  # runs in one batch

# The same settings as signoff's own runs, so that both see the same solver.
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|simulation\(s\) aborted|timestep too small|no such vector"
    r"|singular matrix|unknown subckt|could not find|can't find|cannot open|not found",
    re.I,
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


# ONE RUN

@dataclass
class Run:
    deck: Path
    log: str  # standard output, where echo and print write
    notes: str = ""  # standard error, kept apart so that it cannot split an output line

    @property
    def folder(self):
        return self.deck.parent

    def figures(self, names=None):
        """Every 'name = number' line of the log; the names asked for must all be there."""
        found = {}
        for line in self.log.splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{self.deck}: unreadable figure line '{line.strip()}'") from None
        for name in names or ():
            if name not in found:
                raise SpiceError(f"{self.deck}: no figure '{name}' in the log")
        return found

    def raw(self, name):
        return read_raw(self.folder / name)


def write_spiceinit(folder, seed=SEED):
    (folder / ".spiceinit").write_text("\n".join((*SPICEINIT, f"set rndseed={seed}")) + "\n")


def run(deck_text, folder, name="deck.sp", seed=SEED):
    """Run one deck in batch ngspice inside folder; raise SpiceError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, seed)
    deck = folder / name
    deck.write_text(deck_text)
    # HOME points at the run folder so that no user .spiceinit is read
    environment = {**os.environ, "HOME": str(folder.resolve())}
    done = subprocess.run([ngspice(), "-b", name], cwd=folder, env=environment,
                          capture_output=True, text=True, errors="replace")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    check(deck, done.stderr + "\n" + done.stdout, done.returncode)
    return Run(deck, done.stdout, done.stderr)


def check(deck, log, returncode):
    """The first error line of the log, or a non-zero exit, fails the run."""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"{deck}: {line.strip()}")
    if returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {returncode} and printed no error line")


# RAW FILES

@dataclass
class Raw:
    names: list
    data: np.ndarray  # points x variables, real or complex

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise SpiceError(f"raw file has no vector '{name}'") from None


def read_raw(path):
    """Read one plot of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file was not written")
    blob = path.read_bytes()
    head, marker, body = blob.partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise SpiceError(f"{path}: garbled raw header") from None
    complex_values = "complex" in fields.get("Flags", "")
    width = 2 if complex_values else 1
    needed = count * points * width
    if len(body) < needed * 8:
        raise SpiceError(f"{path}: truncated, {len(body)} bytes for {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8", count=needed)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return Raw(names, values.reshape(points, count))


# PROGRESS

class Progress:
    """Count and time left of a long run, on one line where the stream is a terminal."""

    def __init__(self, total, label, stream=None, clock=time.monotonic):
        self.total, self.label, self.clock = total, label, clock
        self.stream = stream if stream is not None else sys.stderr
        self.count = 0
        self.start = clock()
        self.lock = threading.Lock()

    def line(self):
        elapsed = self.clock() - self.start
        if self.count == 0:
            return f"{self.label}: 0/{self.total}"
        left = elapsed / self.count * (self.total - self.count)
        return f"{self.label}: {self.count}/{self.total}, {elapsed:.0f} s so far, about {left:.0f} s left"

    def step(self):
        with self.lock:
            self.count += 1
            tty = getattr(self.stream, "isatty", lambda: False)()
            end = "\n" if not tty or self.count == self.total else ""
            print(("\r" if tty else "") + self.line(), end=end, file=self.stream, flush=True)


# BATCHES

def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


class Batch:
    """Runs decks on a pool of workers, each with its own run folder under root."""

    def __init__(self, root, workers=None, max_runs=MAX_RUNS, label="ngspice", stream=None, seed=SEED):
        self.root = Path(root)
        self.workers = workers or default_workers()
        if self.workers < 1:
            raise SpiceError(f"workers must be at least 1, not {self.workers}")
        self.max_runs, self.label, self.stream, self.seed = max_runs, label, stream, seed

    def map(self, jobs, handle=lambda run: run):
        """Run (name, deck_text) jobs; handle(run) is called in the worker before its folder is reused.

        The values come back in the order of the jobs. The first failure stops the batch
        (runs already started finish) and is raised.
        """
        jobs = list(jobs)
        if len(jobs) > self.max_runs:
            raise SpiceError(f"{self.label}: {len(jobs)} runs asked for, the limit is {self.max_runs}")
        if not jobs:
            return []
        workers = min(self.workers, len(jobs))
        folders = queue.Queue()
        for number in range(workers):
            folders.put(self.root / f"worker{number}")
        progress = Progress(len(jobs), self.label, self.stream)
        failed = threading.Event()

        def one(job):
            name, deck_text = job
            if failed.is_set():
                return None
            folder = folders.get()
            try:
                shutil.rmtree(folder, ignore_errors=True)
                value = handle(run(deck_text, folder, f"{name}.sp", self.seed))
            except Exception:
                failed.set()
                raise
            finally:
                folders.put(folder)
            progress.step()
            return value

        with ThreadPoolExecutor(workers) as pool:
            futures = [pool.submit(one, job) for job in jobs]
            values = []
            for future in futures:
                values.append(future.result())
        return values
