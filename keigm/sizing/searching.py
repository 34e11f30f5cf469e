import multiprocessing
import queue
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from .. import kit, lookup
from ..topology import folded_cascode as topology
from .decks import Simulator, simulate
from .prechecks import SEED_GAIN_ALLOWANCE, SEED_UGF_ALLOWANCE, Hand, precheck, seed_values
from .trials import SizingError, Trial

SAMPLERS = ("tpe", "nsga2", "pymoo-nsga2", "random")

BATCH_TRIALS = 8  # trials asked of the sampler at a time, whatever the worker count, so runs repeat
POPULATION = 32  # NSGA-II, Optuna and pymoo; the seed and the starts fill the first

STARTS = 4 * BATCH_TRIALS - 1  # trials screened by hand that follow the seed, before the sampler's own
SCREEN = 1024  # draws of the hand-model search that picks those starts
SPREAD = 0.15  # of each variable's range, either side of the seed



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


def evaluate(trial, hand, simulator, spec_data, slot, corners=None, force=False):
    start = time.monotonic()
    passed = precheck(hand, trial, spec_data.precheck)
    if passed or (force and trial.sizes is not None):
        simulate(trial, simulator, spec_data, slot, corners)
    trial.seconds = time.monotonic() - start
    return trial


# The hand model is pure Python, and threads would take turns on the interpreter, so the
# prechecks of a batch run in worker processes, each with the tables loaded once.
_WORKER = {}


def _start_worker(corners, tables_root, swap, limits, load_pf):
    _WORKER.update(hand=Hand(corners, tables_root, swap, load_pf), limits=limits)


def _precheck_in_worker(values, cm=True):
    trial = Trial(0, values)
    precheck(_WORKER["hand"], trial, _WORKER["limits"], cm)
    return trial.sizes, trial.hand, trial.rejected, trial.reject_kind, trial.reject_distance, trial.stretch_missed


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
    """Feasible trials that no other feasible trial beats on both current and UGF, those that hold every
    stretch precheck first, then by their least relative margin."""
    feasible = [trial for trial in trials if trial.feasible]
    front = []
    for trial in feasible:
        beaten = any(other.current <= trial.current and other.ugf >= trial.ugf
                     and (other.current < trial.current or other.ugf > trial.ugf) for other in feasible)
        if not beaten:
            front.append(trial)
    return sorted(front, key=lambda trial: (len(trial.stretch_missed), -trial.least_margin()))


def search(spec_data, sampler, trials, seed, workers, out_dir, tables_root=lookup.TABLES, backend="session",
           stream=None, swap=None):
    stream = stream or sys.stderr
    corners = kit.corners(spec_data.limits)
    hand = Hand(corners, tables_root, swap, spec_data.load_pf)
    simulator = Simulator(spec_data, corners, Path(out_dir) / "runs", backend, workers, seed)
    start = time.monotonic()
    notes = []
    seed_trial = Trial(0, seed_values(hand, spec_data, notes), origin="seed", notes=notes)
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
                    (trial.sizes, trial.hand, trial.rejected, trial.reject_kind, trial.reject_distance,
                     trial.stretch_missed) = found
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
    the hand supply current at ss_cold under every precheck that rejects (the hand CMFB loop
    at ff_hot among them) and the hand UGF and gain goals at ss_cold. The passing draws,
    least current first, are the starts; plain neighbours of the seed top them up where too
    few pass. A stretch precheck ranks and rejects nothing, here as in the search, and the
    common-mode sigma, which needs ngspice, is left to the search's precheck.
    """
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=seed, n_startup_trials=2 * BATCH_TRIALS))
    near = neighbours(seed_trial_values, SCREEN, seed)
    for values in near[:2 * BATCH_TRIALS]:
        study.enqueue_trial(values)
    passed = []
    for _ in range(SCREEN // BATCH_TRIALS):
        handles = [study.ask() for _ in range(BATCH_TRIALS)]
        draws = [_suggest(handle) for handle in handles]
        for handle, values, found in zip(handles, draws, pool.map(_screen_in_worker, draws)):
            sizes, hand, rejected, _, distance, _ = found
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
