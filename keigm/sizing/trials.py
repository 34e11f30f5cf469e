import math
from dataclasses import dataclass, field

from .. import spec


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
    stretch_missed: list = field(default_factory=list)  # (kind, words, distance) of each stretch precheck missed
    notes: list = field(default_factory=list)  # lines for the report, such as how the seed was drawn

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


def binding(verdicts):
    """The verdicts of the lock's binding rows."""
    return [verdict for verdict in verdicts if not verdict.row.stretch and not verdict.row.project]


def hard_misses(verdicts):
    """Names of the binding and project rows that a candidate misses; any one stops its adoption."""
    return [verdict.row.name for verdict in verdicts if not verdict.hit and not verdict.row.stretch]


def stretch_lost(verdicts, bar_verdicts):
    """Names of the stretch rows that the design in place holds and the candidate misses."""
    held = {verdict.row.name for verdict in bar_verdicts if verdict.row.stretch and verdict.hit}
    return [verdict.row.name for verdict in verdicts
            if verdict.row.stretch and not verdict.hit and verdict.row.name in held]


def guaranteed_fom(verdicts, load_pf):
    """Worst-sample UGF times the load over the worst-sample current, in MHz pF/mA; None without both rows."""
    found = {verdict.row.name: verdict for verdict in verdicts if not verdict.note}
    if "unity_gain_frequency" not in found or "total_current" not in found:
        return None
    return found["unity_gain_frequency"].value * load_pf / found["total_current"].value * 1000


def adoption_bar(verdicts, rejected):
    """The least relative margin that a candidate must beat: the design in place's, unless it fails a precheck."""
    return -math.inf if rejected else least_relative(verdicts)


def least_relative(verdicts):
    return min(verdict.margin / abs(verdict.row.limit) for verdict in binding(verdicts))
