import csv
import datetime
import math
import multiprocessing
import os
import platform
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import handmodel, kit, lookup, netlist, spec, spice
from . import mismatch as linear
from .layout import estimate
from .layout.geometry import LayoutError
from .topology import folded_cascode as topology

BENCHES = ("diff_loop", "cmfb_loop", "op")
SAMPLERS = ("tpe", "nsga2", "pymoo-nsga2", "random")
BACKENDS = ("session", "batch")
BATCH_TRIALS = 8  # trials asked of the sampler at a time, whatever the worker count, so runs repeat
POPULATION = 32  # NSGA-II, Optuna and pymoo; the seed and the starts fill the first
CANDIDATES = 5  # Pareto candidates tried on 30 samples at seven corners
STARTS = 4 * BATCH_TRIALS - 1  # trials screened by hand that follow the seed, before the sampler's own
SCREEN = 1024  # draws of the hand-model search that picks those starts
SPREAD = 0.15  # of each variable's range, either side of the seed
MISMATCH_SAMPLES = 30
SEED_UGF_ALLOWANCE = 1.2
# gm/ID at the middle of each role's range but the input pair's, which sits at the top of
# its range for the offset target, and the CMFB cascodes and sinks, which sit higher for
# the CMFB headroom at ss_cold. The CMFB is sized for a hand common-mode sigma under
# 4.5 mV: pairs at 1.3 uA in weak inversion with 153 kohm, which keeps the 0.2 V of linear
# range of the earlier 0.91 uA and 220 kohm at 1.4 times the transconductance, CMFB sinks
# at 6 um, and 0.4 pF of compensation for the faster loop.
SEED_VALUES = {
    "i_fold": 3.0, "gmid_in": 22.0, "l_in": 0.9, "gmid_fold": 9.0, "l_fold": 7.0, "gmid_pcas": 16.0,
    "l_pcas": 1.0, "gmid_ncas": 16.0, "l_ncas": 1.0, "gmid_sink": 12.0, "l_sink": 4.0, "headroom_fold": 0.12,
    "headroom_sink": 0.12, "i_core": 2.5, "i_bias": 1.0, "gmid_core": 14.0, "l_bias": 6.0, "core_ratio": 8,
    "i_cm": 1.3, "gmid_cm": 26.0, "l_cm": 0.9, "r_degen": 153.0, "i_cmb": 1.1, "gmid_cmcas": 18.0,
    "gmid_cms": 13.0, "l_cms": 6.0, "c_comp": 0.4,
}
# The hand model has no figure of the CMFB loop, so the hand-model search that picks the
# starts holds these at the seed's values and leaves them to the simulated search.
CMFB_VARIABLES = ("i_cm", "gmid_cm", "l_cm", "r_degen", "i_cmb", "gmid_cmcas", "gmid_cms", "l_cms", "c_comp")
SEED_GAIN_ALLOWANCE = 3.5  # dB, the hand design's hand gain at ss_cold over its worst sample at ss
SEED_TAIL = (10.0, 30.0)  # uA, bracket for the seed's tail current
FIGURES = {
    "diff_loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
    "cmfb_loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
    "op": ("total_ua", "cm_error_mv"),
}
PORTS = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"
SIGNOFF_PROJECT = "signoff/gmc_cell.toml"


class SizingError(RuntimeError):
    pass


# TRIALS

@dataclass
class Trial:
    number: int
    values: dict
    origin: str = "search"  # seed or search
    sizes: dict | None = None
    rejected: str = ""  # reason, when rejected before simulation
    reject_kind: str = ""  # sizing, headroom, current sigma, offset sigma, area or cm sigma
    reject_distance: float = 0.0  # how far past the precheck's limit, relative to it
    hand: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)  # corner -> {bench.figure: value}
    verdicts: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def simulated(self):
        return bool(self.figures)

    @property
    def feasible(self):
        return self.simulated and all(verdict.on_target for verdict in self.verdicts)

    def worst(self, figure, pick):
        return pick(values[figure] for values in self.figures.values())

    @property
    def current(self):
        return self.worst("op.total_ua", max)

    @property
    def ugf(self):
        return self.worst("diff_loop.ugf_mhz", min)

    @property
    def gain(self):
        return self.worst("diff_loop.dc_gain_db", min)

    def shortfalls(self):
        """Distance of each row from its target, relative to the limit; zero or less is on target."""
        result = []
        for verdict in self.verdicts:
            row = verdict.row
            distance = row.target - verdict.value if row.sense == "min" else verdict.value - row.target
            result.append(distance / abs(row.limit))
        return result

    def least_margin(self):
        """Smallest margin over the limits, relative to each limit."""
        return min(verdict.margin / abs(verdict.row.limit) for verdict in self.verdicts)


# DECKS

def bench_circuit(bench_text, corner, load_pf):
    """A bench's netlist with the corner's supply and the spec's load."""
    lines, found = [], set()
    for line in bench_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in (("vdd", f"{corner.vdd:g}"), ("cload", f"{load_pf:g}p")):
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = {"vdd", "cload"} - found
    if missing:
        raise SizingError(f"the bench sets no {' or '.join(sorted(missing))} in a .param line")
    return "\n".join(lines) + "\n"


def corner_deck(bench_text, corner, load_pf, params, subcircuit):
    title, rest = bench_text.split("\n", 1)
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", netlist.param_lines(params),
                      subcircuit, bench_circuit(rest, corner, load_pf)])


class Simulator:
    """Runs the three benches of a trial at its corners, in persistent sessions or in batch runs."""

    def __init__(self, spec_data, corners, root, backend="session", workers=1, seed=spice.SEED):
        if backend not in BACKENDS:
            raise SizingError(f"unknown backend '{backend}' ({', '.join(BACKENDS)})")
        self.spec, self.corners, self.root = spec_data, corners, Path(root)
        self.backend, self.seed = backend, seed
        self.benches = {}
        for bench in BENCHES:
            path = spec.ROOT / "benches" / f"{bench}.sp"
            if not path.is_file():
                raise SizingError(f"bench {path} is missing")
            self.benches[bench] = path.read_text()
        self.sessions = {}
        self.slots = list(range(workers))
        self.lock = threading.Lock()
        self.runs = 0

    def _session(self, slot, corner, params, subcircuit):
        key = (slot, corner.name)
        if key not in self.sessions:
            circuits, controls = {}, {}
            for bench, text in self.benches.items():
                circuit, control = spice.split_bench(corner_deck(text, corner, self.spec.load_pf, params, subcircuit))
                circuits[bench], controls[bench] = circuit, control
            folder = self.root / f"worker{slot}" / corner.name
            shutil.rmtree(folder, ignore_errors=True)
            self.sessions[key] = (spice.Session(circuits, folder, seed=self.seed), controls)
        return self.sessions[key]

    def run(self, slot, sizes, corner_names):
        """{corner: {bench.figure: value}} of one trial."""
        params, subcircuit = netlist.render_parametric(sizes)
        result = {}
        for name in corner_names:
            corner = self.corners[name]
            figures = {}
            if self.backend == "session":
                session, controls = self._session(slot, corner, params, subcircuit)
                for bench in BENCHES:
                    run = session.run(bench, params, controls[bench])
                    figures.update(_figures(bench, run))
            else:
                for bench, text in self.benches.items():
                    folder = self.root / f"worker{slot}" / f"{corner.name}_{bench}"
                    shutil.rmtree(folder, ignore_errors=True)
                    run = spice.run(corner_deck(text, corner, self.spec.load_pf, params, subcircuit), folder,
                                    f"{bench}.sp", self.seed)
                    figures.update(_figures(bench, run))
            with self.lock:
                self.runs += len(BENCHES)
            result[name] = figures
        return result

    def close(self):
        for session, _ in self.sessions.values():
            session.close()
        self.sessions.clear()


def _figures(bench, run):
    values = run.figures(FIGURES[bench])
    return {f"{bench}.{name}": values[name] for name in FIGURES[bench]}


# HAND PRECHECK

class Hand:
    """Tables of the sizing corners; the design is drawn at tt and prechecked at ss_cold, at the spec's load."""

    def __init__(self, corners, root, swap=None, load_pf=1.0):
        self.tables = {name: handmodel.Tables(corners[name], root, swap) for name in ("tt", "ss_cold")}
        self.load_pf = load_pf

    def design(self, values):
        return topology.design(values, self.tables["tt"])

    def model(self, sizes, corner="ss_cold"):
        return handmodel.folded_cascode(self.tables[corner], netlist.render(sizes), c_load=self.load_pf * 1e-12)

    def cm_sigma(self, sizes, corner="ss_cold"):
        """Output common-mode sigma in mV by the linear mismatch budget, one ngspice run."""
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gmc_cell.spice"
            path.write_text(netlist.render(sizes))
            _, terms = linear.run(path, self.tables[corner].corner)
        return linear.budget(terms, "cm_mv")[0]


def precheck(hand, trial, limits, cm=True, drawn=False):
    """Size the trial and reject it before simulation if the hand model says it cannot hold.

    The common-mode sigma costs an ngspice run, so it is taken last and only with cm. With
    drawn, the trial's sizes are taken as they are (the design in place has no variables).
    """
    try:
        if not drawn:
            trial.sizes = hand.design(trial.values)
        result = hand.model(trial.sizes)
        trial.hand = dict(result.figures)
        trial.hand["current_sigma_pct"] = 100 * handmodel.current_sigma(result)
    except (topology.DesignError, netlist.SizesError, kit.KitError, handmodel.HandModelError,
            lookup.TableError) as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    try:
        trial.hand["area_um2"] = estimate.estimate(netlist.render(trial.sizes)).area
    except LayoutError as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    headroom = [(key, margin) for key, margin, _ in result.headroom if key in handmodel.CMFB_DEVICES]
    key, least = min(headroom, key=lambda item: item[1])
    trial.hand["cmfb_headroom_v"] = least
    checks = (
        ("headroom", least < limits["headroom_v"], (limits["headroom_v"] - least) / limits["headroom_v"],
         f"{key} has {least:.3f} V of Vds - Vdsat at ss_cold (least {limits['headroom_v']:g} V)"),
        ("current sigma", trial.hand["current_sigma_pct"] > limits["current_sigma_pct"],
         trial.hand["current_sigma_pct"] / limits["current_sigma_pct"] - 1,
         f"{trial.hand['current_sigma_pct']:.2f} % by hand (most {limits['current_sigma_pct']:g} %)"),
        ("offset sigma", trial.hand["offset_mv"] > limits["offset_sigma_mv"],
         trial.hand["offset_mv"] / limits["offset_sigma_mv"] - 1,
         f"{trial.hand['offset_mv']:.2f} mV by hand (most {limits['offset_sigma_mv']:g} mV)"),
        ("area", trial.hand["area_um2"] > limits["area_um2"], trial.hand["area_um2"] / limits["area_um2"] - 1,
         f"{trial.hand['area_um2']:.0f} um2 estimated (most {limits['area_um2']:g} um2)"),
    )
    for kind, failed, distance, words in checks:
        if failed:
            trial.rejected, trial.reject_kind = f"{kind}: {words}", kind
            trial.reject_distance = sum(max(0.0, item[2]) for item in checks)
            return False
    if not cm:
        return True
    try:
        trial.hand["cm_sigma_mv"] = sigma = hand.cm_sigma(trial.sizes)
    except linear.MismatchError as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    if sigma > limits["cm_sigma_mv"]:
        trial.rejected = f"cm sigma: {sigma:.2f} mV by hand at ss_cold (most {limits['cm_sigma_mv']:g} mV)"
        trial.reject_kind, trial.reject_distance = "cm sigma", sigma / limits["cm_sigma_mv"] - 1
        return False
    return True


def seed_values(hand, spec_data):
    """The seed: gm/ID at the middle of each role's range, the seed lengths, and the tail
    current at which the hand model gives the UGF target at ss_cold with an allowance for
    extraction and the worst of 30 samples."""
    row = spec_data.row("unity_gain_frequency")
    goal = row.target * SEED_UGF_ALLOWANCE

    def ugf(tail):
        values = dict(SEED_VALUES, i_tail=tail)
        return hand.model(hand.design(values)).figures["ugf_mhz"] - goal

    low, high = SEED_TAIL
    try:
        if ugf(high) < 0:
            tail = high
        elif ugf(low) > 0:
            tail = low
        else:
            tail = handmodel.bisect(ugf, low, high, "seed tail current", tolerance=0.05)
    except (topology.DesignError, netlist.SizesError, handmodel.HandModelError, lookup.TableError) as error:
        raise SizingError(f"the seed cannot be drawn: {error}") from None
    return dict(SEED_VALUES, i_tail=round(tail, 2))


# SEARCH

def _suggest(trial_handle, held=None):
    values = dict(held or {})
    for variable in topology.VARIABLES:
        if variable.name in values:
            continue
        if variable.integer:
            values[variable.name] = trial_handle.suggest_int(variable.name, int(variable.low), int(variable.high))
        else:
            values[variable.name] = trial_handle.suggest_float(variable.name, variable.low, variable.high)
    return values


def neighbours(values, count, seed):
    """Trials drawn uniformly within SPREAD of each variable's range around the seed."""
    import numpy as np
    generator = np.random.default_rng(seed)
    result = []
    for _ in range(count):
        near = {}
        for variable in topology.VARIABLES:
            span = (variable.high - variable.low) * SPREAD
            value = min(max(values[variable.name] + generator.uniform(-span, span), variable.low), variable.high)
            near[variable.name] = int(round(value)) if variable.integer else float(value)
        result.append(near)
    return result


def _objectives(trial, rows):
    """(current, UGF) and one constraint per row, zero or less when on target.

    A trial rejected before simulation gets poor objectives and every constraint at one
    plus its distance past the precheck, so that the sampler learns which way is nearer.
    """
    if not trial.simulated:
        return (1e3, 0.0), [1.0 + trial.reject_distance] * len(rows)
    return (trial.current, trial.ugf), trial.shortfalls()


class Search:
    def __init__(self, sampler, seed, rows):
        self.name, self.seed, self.rows = sampler, seed, rows
        if sampler in ("tpe", "nsga2", "random"):
            import optuna
            optuna.logging.set_verbosity(optuna.logging.WARNING)
            if sampler == "tpe":
                chosen = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTS + 1)
            elif sampler == "nsga2":
                chosen = optuna.samplers.NSGAIISampler(seed=seed, population_size=POPULATION)
            else:
                chosen = optuna.samplers.RandomSampler(seed=seed)
            self.study = optuna.create_study(directions=["minimize", "maximize"], sampler=chosen)
            self.pending = {}
        elif sampler == "pymoo-nsga2":
            self.pymoo = None
        else:
            raise SizingError(f"unknown sampler '{sampler}' ({', '.join(SAMPLERS)})")

    def start(self, seed_trial_values, starts, total):
        """The seed first, then the starting trials, then the sampler's own."""
        near = list(starts)[:STARTS]
        if self.name == "pymoo-nsga2":
            import numpy as np
            from pymoo.algorithms.moo.nsga2 import NSGA2
            from pymoo.core.problem import Problem
            from pymoo.operators.sampling.lhs import LHS
            low = np.array([variable.low for variable in topology.VARIABLES])
            high = np.array([variable.high for variable in topology.VARIABLES])
            problem = Problem(n_var=len(low), n_obj=2, n_ieq_constr=len(self.rows), xl=low, xu=high)
            # the seed and the starts open the first population, a seeded Latin hypercube fills the rest
            first = LHS().do(problem, POPULATION, seed=self.seed).get("X")
            for index, values in enumerate([seed_trial_values, *near]):
                first[index] = [values[variable.name] for variable in topology.VARIABLES]
            self.pymoo = NSGA2(pop_size=POPULATION, sampling=first, eliminate_duplicates=True)
            self.pymoo.setup(problem, termination=("n_evals", max(total, 1)), seed=self.seed)
            self.queue, self.generation = [], 0
        else:
            for values in (seed_trial_values, *near):
                self.study.enqueue_trial(values)

    def origin(self, key):
        first = self.generation == 1 if self.name == "pymoo-nsga2" else True
        return "screened by hand" if first and 0 < key <= STARTS else "sampler"

    def ask(self, count):
        if self.name == "pymoo-nsga2":
            if not self.queue:
                self.population = self.pymoo.ask()
                self.queue = list(range(len(self.population)))
                self.told = {}
                self.generation += 1
            asked = []
            while self.queue and len(asked) < count:
                index = self.queue.pop(0)
                x = self.population[index].X
                values = {}
                for variable, value in zip(topology.VARIABLES, x):
                    values[variable.name] = int(round(value)) if variable.integer else float(value)
                asked.append((index, values))
            return asked
        asked = []
        for _ in range(count):
            handle = self.study.ask()
            values = _suggest(handle)
            self.pending[handle.number] = handle
            asked.append((handle.number, values))
        return asked

    def tell(self, key, trial):
        objectives, constraints = _objectives(trial, self.rows)
        if self.name == "pymoo-nsga2":
            self.told[key] = (objectives, constraints)
            if len(self.told) == len(self.population):
                import numpy as np
                from pymoo.core.evaluator import Evaluator
                from pymoo.problems.static import StaticProblem
                objective = np.array([[self.told[i][0][0], -self.told[i][0][1]] for i in range(len(self.population))])
                constraint = np.array([self.told[i][1] for i in range(len(self.population))])
                static = StaticProblem(self.pymoo.problem, F=objective, G=constraint)
                Evaluator().eval(static, self.population)
                self.pymoo.tell(infills=self.population)
            return
        handle = self.pending.pop(key)
        for row, value in zip(self.rows, constraints):
            handle.set_constraint(row.name, value)
        self.study.tell(handle, list(objectives))


# RUN

@dataclass
class Outcome:
    trials: list
    seed: Trial
    candidates: list = field(default_factory=list)  # (trial, verdicts, skipped rows, note)
    adopted: Trial | None = None
    in_place: tuple | None = None  # (verdicts, skipped rows) of the design in place
    in_place_rejected: str = ""  # the precheck that the design in place fails, if any
    in_place_trial: Trial | None = None
    sampled: dict = field(default_factory=dict)  # trial number -> (verdicts, skipped rows) on mismatch
    stand_in: Trial | None = None  # the best trial, run on mismatch when none is on target
    seconds: dict = field(default_factory=dict)
    benchmark: dict = field(default_factory=dict)

    def winner(self):
        """The trial shown beside the seed, and what it is; None when no trial but the seed ran on mismatch."""
        if self.adopted:
            return self.adopted, "adopted"
        if self.candidates:
            trial = max(self.candidates, key=lambda candidate: least_relative(candidate[1]))[0]
            return trial, "the candidate with the greatest least relative margin on mismatch, not adopted"
        if self.stand_in:
            return self.stand_in, ("not on target at the sizing corners, the trial with the greatest least relative "
                                   "margin there, not adopted")
        return None


def judge_nominal(trial, spec_data):
    trial.verdicts = []
    for row in spec_data.rows:
        values = {corner: [figures[row.figure]] for corner, figures in trial.figures.items()
                  if corner in row.corners}
        trial.verdicts.append(spec.judge(row, values))


def evaluate(trial, hand, simulator, spec_data, slot, corners=None, force=False):
    start = time.monotonic()
    passed = precheck(hand, trial, spec_data.precheck)
    if passed or (force and trial.sizes is not None):
        simulate(trial, simulator, spec_data, slot, corners)
    trial.seconds = time.monotonic() - start
    return trial


def simulate(trial, simulator, spec_data, slot, corners=None):
    trial.figures = simulator.run(slot, trial.sizes, corners or spec_data.corners)
    judge_nominal(trial, spec_data)
    return trial


# The hand model is pure Python, and threads would take turns on the interpreter, so the
# prechecks of a batch run in worker processes, each with the tables loaded once.
_WORKER = {}


def _start_worker(corners, tables_root, swap, limits, load_pf):
    _WORKER.update(hand=Hand(corners, tables_root, swap, load_pf), limits=limits)


def _precheck_in_worker(values, cm=True):
    trial = Trial(0, values)
    precheck(_WORKER["hand"], trial, _WORKER["limits"], cm)
    return trial.sizes, trial.hand, trial.rejected, trial.reject_kind, trial.reject_distance


def _screen_in_worker(values):
    return _precheck_in_worker(values, cm=False)


def _simulate_on_a_slot(slots, trial, simulator, spec_data):
    """Simulate on a free worker slot, whose sessions no other thread uses meanwhile."""
    slot = slots.get()
    try:
        return simulate(trial, simulator, spec_data, slot)
    finally:
        slots.put(slot)


def pareto(trials):
    """Feasible trials that no other feasible trial beats on both current and UGF."""
    feasible = [trial for trial in trials if trial.feasible]
    front = []
    for trial in feasible:
        beaten = any(other.current <= trial.current and other.ugf >= trial.ugf
                     and (other.current < trial.current or other.ugf > trial.ugf) for other in feasible)
        if not beaten:
            front.append(trial)
    return sorted(front, key=lambda trial: -trial.least_margin())


def search(spec_data, sampler, trials, seed, workers, out_dir, tables_root=lookup.TABLES, backend="session",
           stream=None, swap=None):
    stream = stream or sys.stderr
    corners = kit.corners(spec_data.limits)
    hand = Hand(corners, tables_root, swap, spec_data.load_pf)
    simulator = Simulator(spec_data, corners, Path(out_dir) / "runs", backend, workers, seed)
    start = time.monotonic()
    seed_trial = Trial(0, seed_values(hand, spec_data), origin="seed")
    if trials == 0:
        try:
            evaluate(seed_trial, hand, simulator, spec_data, 0)
        finally:
            simulator.close()
        return [seed_trial], seed_trial, time.monotonic() - start, simulator.runs

    total = trials + 1  # the seed is trial 0, asked first
    engine = Search(sampler, seed, spec_data.rows)
    done = []
    slots = queue.Queue()
    for slot in range(workers):
        slots.put(slot)
    context = multiprocessing.get_context("fork")
    try:
        with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                                 initargs=(corners, tables_root, swap, spec_data.precheck, spec_data.load_pf)) as prechecks, \
                ThreadPoolExecutor(workers) as simulations:
            goal_ugf = spec_data.row("unity_gain_frequency").target * SEED_UGF_ALLOWANCE
            goal_gain = spec_data.row("dc_gain").target + SEED_GAIN_ALLOWANCE
            starts, screened = screen(seed_trial.values, prechecks, seed, goal_ugf, goal_gain)
            engine.start(seed_trial.values, starts, total)
            stream.write(f"keigm size: {len(screened)} of {SCREEN} draws of the hand-model search pass every "
                         f"precheck at the UGF and gain goals\n")
            trials_start = time.monotonic()
            while len(done) < total:
                asked = engine.ask(min(BATCH_TRIALS, total - len(done)))
                if not asked:
                    break
                batch = []
                for key, values in asked:
                    trial = seed_trial if not done else Trial(len(done), values)
                    trial.origin = "seed" if not done else engine.origin(key)
                    done.append(trial)
                    batch.append((key, trial))

                # hand prechecks, then the survivors in ngspice
                clock = time.monotonic()
                for (key, trial), found in zip(batch, prechecks.map(_precheck_in_worker,
                                                                    [trial.values for _, trial in batch])):
                    trial.sizes, trial.hand, trial.rejected, trial.reject_kind, trial.reject_distance = found
                futures = [simulations.submit(_simulate_on_a_slot, slots, trial, simulator, spec_data)
                           for _, trial in batch if not trial.rejected]
                for future in futures:
                    future.result()
                for key, trial in batch:
                    trial.seconds = time.monotonic() - clock
                    engine.tell(key, trial)
                stream.write(progress_line(done, total, time.monotonic() - start, time.monotonic() - trials_start)
                             + "\n")
                stream.flush()
    finally:
        simulator.close()
    return done, seed_trial, time.monotonic() - start, simulator.runs


def screen(seed_trial_values, pool, seed, goal_ugf, goal_gain):
    """Starting trials from a search on the hand model alone.

    A seeded TPE search of SCREEN draws, begun from the seed and its neighbours, minimises
    the hand supply current at ss_cold under every precheck and the hand UGF and gain goals
    at ss_cold, with the CMFB variables held at the seed's. The passing draws, least current
    first, are the starts; plain neighbours of the seed top them up where too few pass. The
    common-mode sigma, which hangs mostly on the held CMFB, is left to the search's precheck.
    """
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=seed, n_startup_trials=2 * BATCH_TRIALS))
    held = {name: seed_trial_values[name] for name in CMFB_VARIABLES}
    near = [dict(values, **held) for values in neighbours(seed_trial_values, SCREEN, seed)]
    for values in near[:2 * BATCH_TRIALS]:
        study.enqueue_trial({name: value for name, value in values.items() if name not in held})
    passed = []
    for _ in range(SCREEN // BATCH_TRIALS):
        handles = [study.ask() for _ in range(BATCH_TRIALS)]
        draws = [_suggest(handle, held) for handle in handles]
        for handle, values, found in zip(handles, draws, pool.map(_screen_in_worker, draws)):
            sizes, hand, rejected, _, distance = found
            shortfall = 1.0
            if "ugf_mhz" in hand:
                shortfall = (max(0.0, goal_ugf - hand["ugf_mhz"]) / goal_ugf
                             + max(0.0, goal_gain - hand["dc_gain_db"]) / goal_gain)
            handle.set_constraint("prechecks", distance + shortfall if rejected or shortfall else 0.0)
            study.tell(handle, hand.get("total_ua", 1e3))
            if not rejected and not shortfall:
                passed.append((hand["total_ua"], values))
    passed.sort(key=lambda item: item[0])
    starts = [values for _, values in passed][:STARTS]
    starts += [values for values in near if values not in starts][:STARTS - len(starts)]
    return starts, passed


def progress_line(done, total, elapsed, trials_elapsed=None):
    """Trials done, time so far, time left from the pace of the trials alone, and the best so far."""
    pace = elapsed if trials_elapsed is None else trials_elapsed
    line = f"keigm size: {len(done)}/{total} trials, {elapsed:.0f} s so far"
    if len(done) < total:
        line += f", about {pace / len(done) * (total - len(done)):.0f} s left"
    feasible = [trial for trial in done if trial.feasible]
    if feasible:
        best = max(feasible, key=lambda trial: trial.least_margin())
        line += (f"; best so far trial {best.number}: {best.current:.1f} uA, {best.ugf:.2f} MHz, "
                 f"least margin {best.least_margin():+.3f}")
    else:
        line += "; none on target yet"
    return line


# MISMATCH ON THE WINNER

SIGNOFF_CONFIG = """# written by keigm size for one candidate; signoff sim runs its benches on 30 samples
include = "{limits}"
name = "{name}"

[[cell]]
name = "gmc_cell"
schematic = "{schematic}"
ports = "{ports}"
{benches}"""
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+)|, sigma of (\d+) samples)$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$", re.M)
LOAD = re.compile(r"\bcload=([0-9.]+(?:e-?\d+)?)p\b", re.I)


@dataclass(frozen=True)
class Sigma:
    value: float
    count: int  # samples that it was taken over


def _relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        raise SizingError(f"{path} is outside the project root {root}; signoff reads paths from the root") from None


def read_values(path, rows, changes=""):
    """signoff's values.csv as {row: {corner: [values by sample number]}}, or {row: {corner: Sigma}} for a
    sigma row; every line must carry the changes given with --at, such as " cload=4p". Any odd line fails."""
    if not path.is_file():
        raise SizingError(f"{path} is missing; signoff sim wrote no values")
    statistic = {row.name: row.statistic for row in rows}
    found, sigmas = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SizingError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            where = WHERE.match(line["where"] or "")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                where = None
            if not where or not math.isfinite(value):
                raise SizingError(f"{path}, line {number}: cannot read {line}")
            if where.group(2) != changes:
                raise SizingError(f"{path}, line {number}: ran at '{where.group(2).strip() or 'no change'}', "
                                  f"not at '{changes.strip() or 'no change'}'")
            kind = "sigma" if where.group(4) else "worst"
            if statistic.get(line["row"], kind) != kind:
                raise SizingError(f"{path}, line {number}: a {kind} line for the {statistic[line['row']]} row "
                                  f"{line['row']}")
            if kind == "sigma":
                sigmas.setdefault(line["row"], {})[where.group(1)] = Sigma(value, int(where.group(4)))
            else:
                found.setdefault(line["row"], {}).setdefault(where.group(1), {})[int(where.group(3))] = value
    result = {}
    for row in rows:
        if row.name in sigmas:
            result[row.name] = sigmas[row.name]
        if row.name not in found:
            continue
        result[row.name] = {}
        for corner, samples in found[row.name].items():
            if sorted(samples) != list(range(1, len(samples) + 1)):
                raise SizingError(f"{path}: row {row.name} at {corner} has samples {sorted(samples)}, not 1 to N")
            result[row.name][corner] = [samples[number] for number in range(1, len(samples) + 1)]
    return result


def judge_sigma(row, sigmas):
    """Verdict of a sigma row from signoff's sigma at each corner; the greatest, the first on a tie."""
    if not sigmas:
        raise SizingError(f"row {row.name}: no sigma to judge")
    corner, worst = max(sigmas.items(), key=lambda item: item[1].value)
    return spec.Verdict(row=row, value=worst.value, corner=corner, sample=None, count=worst.count,
                        margin=row.limit - worst.value, hit=worst.value <= row.limit,
                        on_target=worst.value <= row.target)


def load_changes(benches, load_pf, root=spec.ROOT):
    """The --at that sets the spec's load, empty when every bench already holds it as its cload."""
    changes = []
    for bench in benches:
        deck = Path(root) / "benches" / f"{bench}.sp"
        declared = [LOAD.search(line) for line in deck.read_text().splitlines() if line.lower().startswith(".param")]
        declared = [float(match.group(1)) for match in declared if match]
        if len(declared) != 1:
            raise SizingError(f"{deck} sets cload in {len(declared)} .param lines, not one, so the load cannot be "
                              "set")
        changes.append(declared[0])
    if all(math.isclose(value, load_pf) for value in changes):
        return []
    return [f"cload={load_pf:g}p"]


def not_run(row, cell, samples=MISMATCH_SAMPLES):
    """Why the mismatch stage leaves a row of the lock out, or "" when it runs it."""
    if row.bench == cell:
        return "a figure of the layout, and the candidates run on the schematic"
    if row.samples < 2:
        return f"judged without mismatch samples on the {row.bench} bench; keigm size runs the rows on {samples}"
    if not row.deck.is_file():
        return f"no bench benches/{row.bench}.sp yet"
    return ""


def bench_entry(bench, root=spec.ROOT):
    """The bench's [[bench]] table from the project's signoff configuration, post script and all."""
    path = Path(root) / SIGNOFF_PROJECT
    if not path.is_file():
        raise SizingError(f"{path} is missing; the candidates run the benches that it configures")
    try:
        entries = tomllib.loads(path.read_text()).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for entry in entries:
        if entry.get("name") == bench:
            keys = sorted(set(entry) - {"name", "deck", "post"})
            if keys:
                raise SizingError(f"{path}: bench {bench} has {', '.join(keys)}, which keigm size does not pass on")
            post = f'post = "{entry["post"]}"\n' if "post" in entry else ""
            return f'\n[[bench]]\nname = "{bench}"\ndeck = "{entry["deck"]}"\n{post}'
    raise SizingError(f"{path} configures no bench {bench}")


def mismatch(sizes, name, spec_data, folder, root=spec.ROOT, stream=None, cores=None):
    """Every row of the lock, on 30 samples at each of its locked corners where it has samples and a bench,
    at the spec's load; the others come back with the reason that they were not run."""
    stream = stream or sys.stderr
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "gmc_cell.spice"
    schematic.write_text(netlist.render(sizes))
    every = spec.locked_rows(spec_data, root, every=True)
    rows = [row for row in every if not not_run(row, spec_data.cell)]
    benches = sorted({row.bench for row in rows})
    entries = "".join(bench_entry(bench, root) for bench in benches)
    at = load_changes(benches, spec_data.load_pf, root)
    config = folder / "signoff.toml"
    config.write_text(SIGNOFF_CONFIG.format(limits=_relative(spec_data.limits, root), name=name,
                                            schematic=_relative(schematic, root), ports=PORTS, benches=entries))
    values, unmeasured = {}, {}
    for bench in benches:
        stream.write(f"keigm size: {name}, {bench} on {MISMATCH_SAMPLES} samples at every locked corner\n")
        command = ["signoff", "sim", _relative(config, root), bench, "--schematic", "--samples", str(MISMATCH_SAMPLES)]
        command += [word for change in at for word in ("--at", change)]
        command += ["-j", str(cores)] if cores else []
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        (folder / f"{bench}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        bench_rows = [row for row in rows if row.bench == bench]
        # signoff sim exits 1 when a row is missed or a sample gives no value (a measure that
        # finds nothing) and still ends with its closing line; anything else is an error.
        missing = {match.group(1): match.group(2) for match in UNMEASURED.finditer(done.stdout)}
        if done.returncode not in (0, 1) or not done.stdout.rstrip().splitlines()[-1:] \
                or not done.stdout.rstrip().splitlines()[-1].startswith("Not a sign-off."):
            raise SizingError(f"{' '.join(command)} exited with {done.returncode}: "
                              f"{(done.stderr or done.stdout).strip().splitlines()[-1:]}")
        unmeasured.update({row: reason for row, reason in missing.items() if row in {r.name for r in bench_rows}})
        table = root / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
        values.update(read_values(table, [row for row in bench_rows if row.name not in missing],
                                  "".join(f" {change}" for change in at)))
    verdicts, skipped = [], []
    for row in every:
        if reason := not_run(row, spec_data.cell):
            skipped.append((row, reason))
        elif row.name in unmeasured:
            verdicts.append(spec.Verdict(row=row, value=math.nan, corner="", sample=None, count=0, margin=-math.inf,
                                         hit=False, on_target=False, note=f"not measured: {unmeasured[row.name]}"))
        elif row.name not in values:
            raise SizingError(f"signoff sim gave no values for row {row.name} of {name}")
        elif row.statistic == "sigma":
            verdicts.append(judge_sigma(row, values[row.name]))
        else:
            verdicts.append(spec.judge(row, values[row.name]))
    return verdicts, skipped


def binding(verdicts):
    return [verdict for verdict in verdicts if not verdict.row.stretch]


def adoption_bar(verdicts, rejected):
    """The least relative margin that a candidate must beat: the design in place's, unless it fails a precheck."""
    return -math.inf if rejected else least_relative(verdicts)


def least_relative(verdicts):
    return min(verdict.margin / abs(verdict.row.limit) for verdict in binding(verdicts))


# HAND REASONS

def _ugf_need(hand, ugf_mhz):
    """Gm in uS for a UGF into the hand model's output capacitance, and the supply in uA that it takes
    when the tail grows at the pair's gm/ID and the rest of the supply stays."""
    gm_need = 2 * math.pi * ugf_mhz * hand["c_out_pf"]  # MHz times pF gives uS
    gm_id = hand["gm1_us"] / (hand["tail_ua"] / 2)
    tail_need = 2 * gm_need * hand["gm1_us"] / hand["gm_us"] / gm_id
    return gm_need, gm_id, tail_need, hand["total_ua"] + tail_need - hand["tail_ua"]


def _reason_gain(row, hand, ugf_target, load_pf):
    need = 10 ** (row.limit / 20) / hand["gm_us"]  # Mohm, as V/V over uS
    return (f"by hand {hand['dc_gain_db']:.1f} dB at ss_cold, Gm {hand['gm_us']:.0f} uS into R_out "
            f"{hand['r_out_mohm']:.1f} Mohm, and {row.limit:g} dB needs {need:.1f} Mohm at that Gm")


def _reason_ugf(row, hand, ugf_target, load_pf):
    gm_need, _, _, _ = _ugf_need(hand, ugf_target)
    return (f"by hand {hand['ugf_mhz']:.1f} MHz at ss_cold, Gm {hand['gm_us']:.0f} uS into {hand['c_out_pf']:.2f} pF, "
            f"and {ugf_target:g} MHz needs Gm = 2 pi UGF C = {gm_need:.0f} uS")


def _reason_current(row, hand, ugf_target, load_pf):
    gm_need, gm_id, tail_need, supply = _ugf_need(hand, ugf_target)
    return (f"the hand model needs {supply:.0f} uA at ss_cold for the UGF target of {ugf_target:g} MHz at "
            f"{load_pf:g} pF (Gm {gm_need:.0f} uS into {hand['c_out_pf']:.2f} pF, a tail of {tail_need:.1f} uA at the "
            f"pair's gm/ID of {gm_id:.1f}), {supply / hand['total_ua']:.2f} times the {hand['total_ua']:.1f} uA that "
            "it gives this trial there")


def _reason_phase(row, hand, ugf_target, load_pf):
    return (f"by hand {hand['pm_deg']:.0f} deg at ss_cold from the folding pole at {hand['fold_pole_mhz']:.0f} MHz "
            f"against a UGF of {hand['ugf_mhz']:.1f} MHz")


HAND_REASONS = {
    "dc_gain": _reason_gain,
    "unity_gain_frequency": _reason_ugf,
    "total_current": _reason_current,
    "phase_margin": _reason_phase,
    "cmfb_phase_margin": lambda *_: "the hand model has no figure of the CMFB loop",
    "psrr_vdd_diff": lambda *_: "the hand model has no PSRR figure",
    "psrr_methods_agree": lambda *_: "the hand model has no PSRR figure",
    "cm_error": lambda row, hand, *_: (f"hand common-mode sigma {hand['cm_sigma_mv']:.2f} mV at ss_cold, so three "
                                       f"sigma is {3 * hand['cm_sigma_mv']:.1f} mV"),
    "offset_sigma": lambda row, hand, *_: f"hand offset sigma {hand['offset_mv']:.2f} mV at ss_cold",
    "input_noise": lambda row, hand, *_: f"hand noise {hand['noise_nv']:.1f} nV/rtHz at ss_cold",
    "area": lambda row, hand, *_: f"area estimate {hand['area_um2']:.0f} um2",
}


def hand_reason(row, hand, spec_data):
    """A reason for a miss of the row from the trial's hand figures at ss_cold, at the spec's load."""
    reason = HAND_REASONS.get(row.name)
    if reason is None:
        return "no hand figure of this row"
    try:
        return reason(row, hand, spec_data.row("unity_gain_frequency").target, spec_data.load_pf)
    except (KeyError, ZeroDivisionError):
        return "the hand model gave no figure for this trial"


# OUTPUTS

def machine():
    model = ""
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        for line in cpuinfo.read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    return f"{platform.node()}, {len(os.sched_getaffinity(0))} cores ({model or platform.machine()})"


def sources():
    """The commit of the sources, and whether the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spec.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spec.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {commit}" + (" with changes not committed" if changed else "")


def _number(value):
    return repr(float(value)) if not isinstance(value, int) or isinstance(value, bool) else str(value)


def write_sizes(trial, path, header):
    """Sizes in the form of design/gmc_cell/sizes.toml: one inline table a device, in template order."""
    device = trial.sizes["device"]
    order = netlist.template_keys(trial.sizes["topology"])
    missing = sorted(set(device) - set(order))
    if missing:
        raise SizingError(f"the template has no devices {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f'cell = "{trial.sizes["cell"]}"', f'topology = "{trial.sizes["topology"]}"', "", "[device]"]
    for key in order:
        if key in device:
            fields = ", ".join(f"{name} = {_number(value)}" for name, value in device[key].items())
            lines.append(f"{key} = {{ {fields} }}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_trials(trials, path, front=()):
    chosen = {trial.number for trial in front}
    names = [variable.name for variable in topology.VARIABLES]
    columns = ["trial", "origin", "status", "pareto", "worst_current_ua", "worst_ugf_mhz", "worst_gain_db",
               "worst_pm_deg", "worst_cmfb_pm_deg", "least_margin", "hand_offset_mv", "hand_current_sigma_pct",
               "area_estimate_um2", "hand_cm_sigma_mv", *names]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for trial in trials:
            if trial.simulated:
                status = "on target" if trial.feasible else "off target"
                figures = [trial.current, trial.ugf, trial.gain, trial.worst("diff_loop.pm_deg", min),
                           trial.worst("cmfb_loop.pm_deg", min), trial.least_margin()]
            else:
                status, figures = f"rejected: {trial.rejected}", [""] * 6
            hand = [trial.hand.get(key, "") for key in ("offset_mv", "current_sigma_pct", "area_um2", "cm_sigma_mv")]
            writer.writerow([trial.number, trial.origin, status, "yes" if trial.number in chosen else "",
                             *[f"{value:.6g}" if value != "" else "" for value in figures + hand],
                             *[f"{trial.values[name]:.6g}" for name in names]])


def plot(trials, front, path, adopted=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    simulated = [trial for trial in trials if trial.simulated]
    figure, axes = plt.subplots(figsize=(7, 5))
    if simulated:
        points = axes.scatter([trial.current for trial in simulated], [trial.ugf for trial in simulated],
                              c=[trial.gain for trial in simulated], cmap="viridis", s=18,
                              marker="o", edgecolors="none")
        figure.colorbar(points, ax=axes, label="worst DC gain at the sizing corners (dB)")
    if front:
        ordered = sorted(front, key=lambda trial: trial.current)
        axes.plot([trial.current for trial in ordered], [trial.ugf for trial in ordered], "o-", color="red", lw=1,
                  markersize=10, markerfacecolor="none", label="Pareto set (on target)")
    if adopted is not None:
        axes.plot([adopted.current], [adopted.ugf], "*", color="black", markersize=12,
                  label=f"adopted, trial {adopted.number}")
    if front or adopted is not None:
        axes.legend(loc="lower right")
    axes.set_xlabel("worst supply current at the sizing corners (uA)")
    axes.set_ylabel("worst UGF at the sizing corners (MHz)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def _where(verdict):
    if verdict.row.statistic == "sigma":
        return f"{verdict.corner}, sigma of {verdict.count}"
    if verdict.count > 1:
        return f"{verdict.corner} sample {verdict.sample + 1}"
    return verdict.corner


def _status(verdict):
    status = "MISSED" if not verdict.hit else "hit" if verdict.on_target else "hit, off target"
    return status + (" (stretch)" if verdict.row.stretch else "")


def _bound(row):
    return ("at least " if row.sense == "min" else "at most ") + f"{row.limit:g} {row.unit}"


def _row_table(verdicts, skipped=(), reason=None):
    """One line a row; with reason, a miss carries the hand reason that reason(row) gives."""
    lines = ["| Row | Limit | Target | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row = verdict.row
        why = f"; {reason(row)}" if reason and not verdict.hit else ""
        if verdict.note:
            lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | | | | MISSED, {verdict.note}{why} |")
            continue
        lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | {verdict.value:.4g} {row.unit} | "
                     f"{_where(verdict)} | {verdict.margin:+.3g} | {_status(verdict)}{why} |")
    for row, words in skipped:
        lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | | | | not run: {words} |")
    return lines


def _cell(verdict):
    if verdict.note:
        return f"MISSED, {verdict.note}"
    return f"{verdict.value:.4g} {verdict.row.unit} at {_where(verdict)}, {_status(verdict)}"


def side_by_side(runs, spec_data):
    """Every row of the lock for the seed and the trial beside it on mismatch, with a hand reason for each miss.

    runs holds (trial, label, (verdicts, skipped rows)) for each column.
    """
    lines = ["| Row | Limit | Target | " + " | ".join(label for _, label, _ in runs) + " | Hand reason of a miss |",
             "|---|---|---" + "|---" * len(runs) + "|---|"]
    found = []
    for _, _, (verdicts, skipped) in runs:
        found.append({verdict.row.name: verdict for verdict in verdicts} | {row.name: words for row, words in skipped})
    rows = [verdict.row for verdict in runs[0][2][0]] + [row for row, _ in runs[0][2][1]]
    order = [row.name for row in spec.locked_rows(spec_data, every=True)]
    rows.sort(key=lambda row: order.index(row.name) if row.name in order else len(order))
    for row in rows:
        cells, reasons = [], []
        for (trial, _, _), by_name in zip(runs, found):
            label = "seed" if trial.origin == "seed" else f"trial {trial.number}"
            item = by_name.get(row.name)
            if isinstance(item, spec.Verdict):
                cells.append(_cell(item))
                if not item.hit:
                    reasons.append(f"{label}, {hand_reason(row, trial.hand, spec_data)}")
            else:
                cells.append("not run")
                if item and f"not run: {item}" not in reasons:
                    reasons.append(f"not run: {item}")
        lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | {' | '.join(cells)} | {'; '.join(reasons)} |")
    return lines


def _shown(path):
    try:
        return Path(path).resolve().relative_to(spec.ROOT).as_posix()
    except ValueError:
        return str(path)


def report(outcome, spec_data, arguments_line, started, in_place=None):
    trials = outcome.trials
    rejected = [trial for trial in trials if trial.rejected and not trial.simulated]
    simulated = [trial for trial in trials if trial.simulated]
    feasible = [trial for trial in simulated if trial.feasible]
    reasons = {}
    for trial in rejected:
        reasons[trial.reject_kind] = reasons.get(trial.reject_kind, 0) + 1
    lines = [f"# keigm size report, {spec_data.cell}", "",
             f"Command: `{arguments_line}`", "",
             f"Started {started}, on {machine()}, sources at {sources()}.", ""]
    seconds = outcome.seconds
    lines += ["## Run", "",
              "| Item | Value |", "|---|---|",
              f"| specification | {_shown(spec_data.path)} (limits from {_shown(spec_data.limits)}) |",
              f"| load | {spec_data.load_pf:g} pF per output |",
              f"| sizing corners | {', '.join(spec_data.corners)} |",
              f"| trials | {len(trials)} (the seed and {len(trials) - 1} from the sampler) |",
              f"| rejected before simulation | {len(rejected)} |",
              *[f"| rejected for {kind} | {count} |" for kind, count in sorted(reasons.items())],
              f"| simulated | {len(simulated)} |",
              f"| on target at every sizing corner | {len(feasible)} |",
              f"| ngspice bench runs | {outcome.benchmark.get('runs', 0)} |",
              f"| search time | {seconds.get('search', 0):.0f} s |",
              f"| mismatch time | {seconds.get('mismatch', 0):.0f} s |",
              f"| total time | {seconds.get('total', 0):.0f} s |", ""]

    seed = outcome.seed
    lines += ["## Every row on 30 samples, the seed beside the winner", ""]
    shown = outcome.winner()
    if seed.number in outcome.sampled:
        runs = [(seed, f"Seed, trial {seed.number}", outcome.sampled[seed.number])]
        if shown and shown[0] is not seed:
            other, words = shown
            runs.append((other, f"Trial {other.number}", outcome.sampled[other.number]))
            beside = f"for the seed and trial {other.number} ({words})"
        elif shown:
            beside = f"for the seed, which is also the trial beside it ({shown[1]})"
        else:
            beside = "for the seed alone, since no other trial was simulated"
        lines += [f"Every row of the lock ({_shown(spec_data.limits)}) on the worst of {MISMATCH_SAMPLES} mismatch "
                  f"samples at each of its locked corners, on the schematic at {spec_data.load_pf:g} pF per output, "
                  f"{beside}. A miss gives its reason from the trial's hand figures at ss_cold.", ""]
        lines += side_by_side(runs, spec_data) + [""]
    elif seed.sizes is None:
        lines += [f"The seed could not be sized ({seed.rejected}), so it did not run on mismatch.", ""]
    else:
        lines += ["This run had no mismatch stage (--candidates 0).", ""]

    lines += ["## Seed", "",
              "The seed takes gm/ID and L per role from the topology's seed values and the tail current at which "
              "the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.", ""]
    if seed.rejected:
        lines += [f"Seed rejected before simulation: {seed.rejected}.", ""]
    if seed.verdicts:
        lines += _row_table(seed.verdicts) + [""]

    def reason_of(trial):
        return lambda row: hand_reason(row, trial.hand, spec_data)

    lines += ["## Candidates on 30 mismatch samples at every locked corner", ""]
    if outcome.in_place:
        verdicts, skipped = outcome.in_place
        lines += [f"Design in place ({_shown(in_place) if in_place else 'given'}), least relative margin on the "
                  f"binding rows {least_relative(verdicts):+.3f}:", ""]
        lines += _row_table(verdicts, skipped, reason_of(outcome.in_place_trial)) + [""]
        if outcome.in_place_rejected:
            lines += [f"The design in place fails the precheck ({outcome.in_place_rejected}), so it sets no bar "
                      "that a candidate must beat.", ""]
    shown_trials = [(trial, verdicts, skipped, note) for trial, verdicts, skipped, note in outcome.candidates]
    if outcome.stand_in:
        trial = outcome.stand_in
        lines += [f"No trial was on target at every sizing corner, so trial {trial.number}, the one with the greatest "
                  f"least relative margin there ({trial.least_margin():+.3f}), ran on mismatch in place of a winner.", ""]
        shown_trials.append((trial, *outcome.sampled[trial.number],
                             "not on target at the sizing corners, run in place of a winner, not adopted"))
    elif not outcome.candidates:
        lines += ["No candidate was run on mismatch (--candidates 0)." if not outcome.sampled else
                  "No trial was on target at every sizing corner, and none was simulated, so no trial ran on "
                  "mismatch in place of a winner.", ""]
    if seed.number in outcome.sampled and all(trial.number != seed.number for trial, *_ in shown_trials):
        shown_trials.append((seed, *outcome.sampled[seed.number], "the seed, run on mismatch"
                             + (" beside the winner" if outcome.winner() else "")
                             + ("" if seed.feasible else ", not on target at the sizing corners")))
    for trial, verdicts, skipped, note in shown_trials:
        lines += [f"### Trial {trial.number}: {note}", ""]
        if trial.simulated:
            lines += [f"Nominal worst at the sizing corners: {trial.current:.2f} uA, {trial.ugf:.2f} MHz, "
                      f"{trial.gain:.2f} dB, least relative margin {trial.least_margin():+.3f}."]
        if trial.rejected:
            lines += [f"Rejected before simulation: {trial.rejected}."]
        hand = trial.hand
        words = [f"{label} {hand[key]:{form}} {unit}" for key, label, form, unit in (
            ("offset_mv", "offset sigma", ".2f", "mV"), ("current_sigma_pct", "current sigma", ".2f", "%"),
            ("cm_sigma_mv", "common-mode sigma", ".2f", "mV"), ("cmfb_headroom_v", "CMFB headroom", ".3f", "V"),
            ("area_um2", "area estimate", ".0f", "um2")) if key in hand]
        if words:
            lines += [f"Hand estimates at ss_cold: {', '.join(words)}."]
        lines.append("")
        if verdicts:
            lines += [f"Least relative margin on the binding rows {least_relative(verdicts):+.3f}.", ""]
            lines += _row_table(verdicts, skipped, reason_of(trial)) + [""]
    beats = " and beats the design in place on the least relative margin" if outcome.in_place else ""
    if outcome.adopted:
        lines += ["## Result", "", f"Trial {outcome.adopted.number} meets every binding row on its worst sample"
                  f"{beats}. Its sizes are in sizes.toml.", ""]
        lines += ["| Variable | Value | Unit | Role |", "|---|---|---|---|"]
        for variable in topology.VARIABLES:
            lines.append(f"| {variable.name} | {outcome.adopted.values[variable.name]:.4g} | {variable.unit} | "
                         f"{variable.about} |")
        lines.append("")
    elif outcome.candidates:
        lines += ["## Result", "", "No candidate met every binding row on its worst sample"
                  + (" and beat the design in place" if outcome.in_place else "") + ", so this run wrote no sizes.toml.",
                  ""]
    elif feasible:
        lines += ["## Result", "", "No candidate was run on mismatch, so this run wrote no sizes.toml.", ""]
    else:
        lines += ["## Result", "", "No trial was on target at every sizing corner, so none was a candidate and this "
                  "run wrote no sizes.toml.", ""]
    return "\n".join(lines)


# COMMAND

def check(spec_data, row_name, out_dir, tables_root=lookup.TABLES, stream=None):
    """Simulate the seed at tt and judge one row against its target; True when the target is met.

    The target is the locked limit plus the spec's design margin, as signoff's project rows
    hold the design's own margin over the locked limits.
    """
    stream = stream or sys.stdout
    row = spec_data.row(row_name)
    corners = kit.corners(spec_data.limits)
    hand = Hand(corners, tables_root, load_pf=spec_data.load_pf)
    seed_trial = Trial(0, seed_values(hand, spec_data), origin="seed")
    simulator = Simulator(spec_data, corners, Path(out_dir) / "check", "batch", 1)
    try:
        evaluate(seed_trial, hand, simulator, spec_data, 0, corners=("tt",), force=True)
    finally:
        simulator.close()
    if seed_trial.rejected:
        stream.write(f"seed: would be rejected before simulation ({seed_trial.rejected}); simulated for the check\n")
    if not seed_trial.simulated:
        raise SizingError(f"the seed could not be sized, so {row_name} was not judged: {seed_trial.rejected}")
    verdict = spec.judge(row, {"tt": [seed_trial.figures["tt"][row.figure]]})
    word = "met" if verdict.on_target else "MISSED"
    limit = "met" if verdict.hit else "missed"
    stream.write(f"keigm size --check {row_name}: {word} by the seed at tt, {verdict.value:.4g} {row.unit} against "
                 f"the target of {row.target:g} {row.unit} (the locked {row.limit:g} {row.unit}, {limit}, "
                 f"with {row.margin:g} {row.unit} of design margin)\n")
    return verdict.on_target


def scratch(out, root=spec.ROOT):
    """Folder of the ngspice runs and the candidates' signoff runs: the out folder when it lies under build/,
    else a folder of build/size named after it, since signoff reads its paths from the project root."""
    out, build = Path(out).resolve(), Path(root).resolve() / "build"
    if out.is_relative_to(build):
        return out
    shown = out.relative_to(Path(root).resolve()) if out.is_relative_to(Path(root).resolve()) else out
    return build / "size" / re.sub(r"[^\w.-]+", "_", shown.as_posix()).strip("_")


def sample_stage(outcome, spec_data, work, candidates=CANDIDATES, in_place=None, tables_root=lookup.TABLES,
                 stream=None, cores=None, root=spec.ROOT):
    """Pareto candidates, the design in place and the seed on 30 samples at every locked corner; the best
    trial too when no trial is on target, so that the seed has a trial beside it."""
    stream = stream or sys.stderr
    stem = spec_data.path.stem

    def sampled(trial, name=None):
        if trial.number not in outcome.sampled:
            name = name or f"trial{trial.number}"
            outcome.sampled[trial.number] = mismatch(trial.sizes, f"{stem}_{name}", spec_data,
                                                     Path(work) / "candidates" / name, root, stream, cores)
        return outcome.sampled[trial.number]

    if not candidates:
        return outcome
    front = pareto(outcome.trials)
    if front:
        bar = -math.inf
        if in_place:
            # A design in place that fails a precheck of today's specification sets no bar.
            placed = Trial(-1, {}, origin="in place")
            placed.sizes = netlist.read_sizes(in_place)
            hand = Hand(kit.corners(spec_data.limits), tables_root, load_pf=spec_data.load_pf)
            outcome.in_place_rejected = "" if precheck(hand, placed, spec_data.precheck, drawn=True) \
                else placed.rejected
            outcome.in_place_trial = placed
            outcome.in_place = sampled(placed, "in_place")
            bar = adoption_bar(outcome.in_place[0], outcome.in_place_rejected)
        for trial in front[:candidates]:
            verdicts, skipped = sampled(trial)
            missed = [verdict.row.name for verdict in binding(verdicts) if not verdict.hit]
            if missed:
                note = f"not adopted, its worst sample misses {', '.join(missed)}"
            elif least_relative(verdicts) <= bar:
                note = (f"meets every binding row, but its least relative margin {least_relative(verdicts):+.3f} "
                        f"does not beat the design in place ({bar:+.3f})")
            else:
                note = "adopted"
            outcome.candidates.append((trial, verdicts, skipped, note))
            if note == "adopted":
                outcome.adopted = trial
                break
    else:
        simulated = [trial for trial in outcome.trials if trial.simulated]
        if simulated:
            outcome.stand_in = max(simulated, key=lambda trial: trial.least_margin())
            sampled(outcome.stand_in)
    if outcome.seed.sizes is not None:
        sampled(outcome.seed)
    return outcome


def size(spec_data, sampler, trials, seed, workers, out_dir, arguments_line, tables_root=lookup.TABLES,
         backend="session", candidates=CANDIDATES, in_place="design/gmc_cell/sizes.toml", stream=None):
    stream = stream or sys.stderr
    started = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    clock = time.monotonic()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    work = scratch(out)
    trials_done, seed_trial, search_seconds, runs = search(spec_data, sampler, trials, seed, workers, work,
                                                           tables_root, backend, stream)
    outcome = Outcome(trials_done, seed_trial, benchmark={"runs": runs})
    outcome.seconds["search"] = search_seconds
    front = pareto(trials_done)

    mismatch_clock = time.monotonic()
    sample_stage(outcome, spec_data, work, candidates, in_place, tables_root, stream, workers)
    outcome.seconds["mismatch"] = time.monotonic() - mismatch_clock
    outcome.seconds["total"] = time.monotonic() - clock

    # files
    write_trials(trials_done, out / "trials.csv", front)
    write_trials(front, out / "pareto.csv", front)
    plot(trials_done, front, out / "pareto.png", outcome.adopted)
    for stale in ("sizes.toml", f"{spec_data.cell}.spice"):
        (out / stale).unlink(missing_ok=True)
    if outcome.adopted:
        header = [f"Sizes of {spec_data.cell} from keigm size, trial {outcome.adopted.number}; generated, do not edit.",
                  f"Run: {arguments_line}", f"Started {started} on {machine()}."]
        write_sizes(outcome.adopted, out / "sizes.toml", header)
        netlist.write(out / "sizes.toml", out)
    (out / "report.md").write_text(report(outcome, spec_data, arguments_line, started, in_place) + "\n")
    return outcome
