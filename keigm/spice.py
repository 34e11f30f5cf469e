import math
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
SESSION_RUNS = 10000  # runs in one session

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
    r"|singular matrix|unknown subckt|could not find|can't find|cannot open|not found"
    r"|vector \S+ is not available",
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
        # ngspice echoes the deck's title, which may hold any word, such as "error"
        if line.startswith("Circuit: "):
            continue
        if ERROR_LINE.search(line):
            raise SpiceError(f"{deck}: {line.strip()}")
    if returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {returncode} and printed no error line")


# SESSIONS

# ngspice echoes every command that it reads from a pipe after its prompt, and a block's
# inner lines after "> ", so a session sets a prompt of its own to tell echoes from output.
PROMPT = "keigm-session:"
BLOCKS = ("if", "while", "repeat", "dowhile", "foreach")
CIRCUIT_NAME = re.compile(r"[A-Za-z_]\w*")
PARAM_NAME = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


def split_bench(deck_text):
    """A bench deck as (circuit, control): its netlist closed by .end, and the body of its control block."""
    lines = deck_text.splitlines()
    first_words = [line.split()[0].lower() if line.split() else "" for line in lines]
    starts = [number for number, word in enumerate(first_words) if word == ".control"]
    ends = [number for number, word in enumerate(first_words) if word == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise SpiceError(f"a bench needs one control block, this one has {len(starts)} .control and {len(ends)} .endc")
    start, end = starts[0], ends[0]
    if end < start:
        raise SpiceError("the bench's .endc comes before its .control")
    if start == 0:
        raise SpiceError("the bench has no title line before its .control")

    rest = [line.strip() for line, word in zip(lines[end + 1:], first_words[end + 1:]) if word and word[0] != "*"]
    if [line.lower() for line in rest] not in ([], [".end"]):
        raise SpiceError(f"the bench has lines after .endc other than one .end: '{rest[0]}'")

    circuit = "\n".join([*lines[:start], ".end"]) + "\n"
    control = "\n".join(lines[start + 1:end]) + "\n"
    return circuit, control


def global_params(circuit_text):
    """Names of the .param lines outside any subcircuit, in lower case as ngspice keeps them."""
    names, depth, in_param = set(), 0, False
    for line in circuit_text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1

        if word == ".param" and depth == 0:
            in_param = True
            names.update(name.lower() for name in PARAM_NAME.findall(line.strip()[len(".param"):]))
        elif word.startswith("+") and in_param:
            names.update(name.lower() for name in PARAM_NAME.findall(line.strip()[1:]))
        elif word and word[0] != "*":
            in_param = False
    return names


class Session:
    """Circuits loaded once, each into an interactive ngspice of its own, and run many times.

    A run sets the parameters by alterparam, rebuilds the circuit by reset, drops every
    plot and runs the control text. A parameter that a run does not name keeps the value
    of the last run of that circuit.
    """

    def __init__(self, circuits, folder, seed=SEED, max_runs=SESSION_RUNS):
        self.folder = Path(folder)
        self.max_runs, self.runs = max_runs, 0
        self.params, self.processes = {}, {}
        if not circuits:
            raise SpiceError(f"{self.folder}: a session needs at least one circuit")
        for name, text in circuits.items():
            if not CIRCUIT_NAME.fullmatch(name):
                raise SpiceError(f"{self.folder}: '{name}' is not a circuit name (letters, digits and _)")
            self.params[name] = global_params(text)

        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, seed)
        for name, text in circuits.items():
            (self.folder / f"{name}.sp").write_text(f"{circuit_title(name)}\n{text}")

        # Give every circuit an ngspice of its own, as ngspice keeps the deck that alterparam
        # changes for the circuit reset last only: the others lose theirs.
        try:
            for name in circuits:
                self.processes[name] = Interactive(self.folder, name)
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    @property
    def closed(self):
        return not self.processes

    def close(self):
        processes, self.processes = self.processes, {}
        for process in processes.values():
            process.close()

    def run(self, name, params, control):
        """Run control on circuit name with params set; the Run's log holds this run's output only."""
        if self.closed:
            raise SpiceError(f"{self.folder}: the session is closed")
        if name not in self.params:
            raise SpiceError(f"{self.folder}: no circuit '{name}' in this session ({', '.join(self.params)})")
        unknown = [key for key in params if key.lower() not in self.params[name]]
        if unknown:
            raise SpiceError(f"{self.folder}: circuit {name} has no parameter {', '.join(unknown)}")
        for key, value in params.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{self.folder}: circuit {name}: parameter {key} is not a number: {value!r}")
        words = [line.split()[0].lower() for line in control.splitlines() if line.split()]
        opened = sum(word in BLOCKS for word in words)
        if opened != words.count("end"):
            # Refuse an open block, as the end marker would fall inside it and never come.
            raise SpiceError(f"{self.folder}: circuit {name}: the control text opens {opened} blocks "
                             f"and ends {words.count('end')}")
        if self.runs >= self.max_runs:
            raise SpiceError(f"{self.folder}: {self.runs} runs done, the limit of the session is {self.max_runs}")
        self.runs += 1

        # Send names in lower case, as alterparam matches them exactly in the lower-cased deck.
        commands = [f"alterparam {key.lower()}={value:.12g}" for key, value in params.items()]
        commands += ["reset", "destroy all", control.rstrip("\n")]
        process = self.processes[name]
        # Close the session on any failure here, as unread output would run into the next run.
        try:
            log, notes = process.exchange("\n".join(commands))
        except BaseException:
            self.close()
            raise

        (self.folder / f"{name}.log").write_text("\n".join(commands) + "\n* STANDARD OUTPUT\n" + log
                                                 + "* STANDARD ERROR\n" + notes)
        process.check(log, notes)
        # Check the title of the reloaded circuit, as reset reloads the deck of the circuit reset last.
        if f"Circuit: {circuit_title(name)}" not in log.splitlines():
            raise SpiceError(f"{self.folder}: circuit {name}: reset did not reload this circuit")
        return Run(self.folder / f"{name}.sp", log, notes)


def circuit_title(name):
    return f"* session circuit {name}"


class Interactive:
    """One ngspice reading commands from a pipe, with the circuit name.sp of folder loaded."""

    def __init__(self, folder, name):
        self.folder, self.name, self.exchanges = folder, name, 0
        # HOME points at the run folder so that no user .spiceinit is read
        environment = {**os.environ, "HOME": str(folder.resolve())}
        self.process = subprocess.Popen([ngspice(), "-p"], cwd=folder, env=environment, text=True,
                                        errors="replace", bufsize=1, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        self.notes = queue.Queue()
        self.drain = threading.Thread(target=self._drain, daemon=True)
        self.drain.start()

        try:
            self.exchange(f"set prompt={PROMPT}")
            log, notes = self.exchange(f"source {name}.sp")
            (folder / f"{name}.load.log").write_text(log + "* STANDARD ERROR\n" + notes)
            self.check(log, notes)
        except BaseException:
            self.close()
            raise

    def _drain(self):
        for line in self.process.stderr:
            self.notes.put(line)
        self.notes.put(None)

    def check(self, log, notes):
        for line in (notes + "\n" + log).splitlines():
            if ERROR_LINE.search(line):
                raise SpiceError(f"{self.folder}: circuit {self.name}: {line.strip()}")

    def exchange(self, commands):
        """Send commands and a marker echoed on both streams; the output and the notes before it."""
        self.exchanges += 1
        marker = f"keigm-session-end-{self.exchanges}"
        text = f"{commands}\necho {marker} > /dev/stderr\necho {marker}\n"

        # Write from a thread of its own, so that a long input cannot block against an unread output.
        def write():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass

        writer = threading.Thread(target=write, daemon=True)
        writer.start()

        log = []
        for line in self.process.stdout:
            if line.rstrip("\n") == marker:
                break
            if not line.startswith((PROMPT, "> ")):
                log.append(line)
        else:
            writer.join()
            self._died(log, [])
        writer.join()

        notes = []
        while (line := self.notes.get()) is not None:
            if line.rstrip("\n") == marker:
                return "".join(log), "".join(notes)
            notes.append(line)
        self._died(log, notes)

    def _died(self, log, notes):
        self.close()
        while not self.notes.empty():
            line = self.notes.get()
            if line is not None:
                notes.append(line)
        text = "".join(notes) + "".join(log)
        first = next((line.strip() for line in text.splitlines() if ERROR_LINE.search(line)), "no error line")
        raise SpiceError(f"{self.folder}: circuit {self.name}: ngspice ended with exit code "
                         f"{self.process.returncode} before the run was done, {first}")

    def close(self):
        if self.process.returncode is not None:
            return
        # ngspice ends at the end of its input
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for _ in self.process.stdout:
            pass
        self.process.wait()
        self.drain.join()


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
