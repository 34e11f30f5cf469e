import datetime
import sys
import time
from pathlib import Path

from .. import kit, lookup, netlist, spec
from .candidates import (BENCH_ORDER, CANDIDATES, MISMATCH_SAMPLES, PORTS, SIGNOFF_PROJECT, Sigma, adoption_bar,
                         bench_entry, candidate_rows, judge_sigma, judge_values, load_changes, mismatch, not_run,
                         read_values, sample_stage, scratch)
from .decks import BACKENDS, BENCHES, FIGURES, Simulator, bench_circuit, corner_deck, simulate
from .prechecks import (CMFB_CORNER, SEED_CMFB_ALLOWANCE, SEED_GAIN_ALLOWANCE, SEED_TAIL,
                        SEED_UGF_ALLOWANCE, SEED_VALUES, STRETCH_PRECHECKS, Hand, precheck, seed_values)
from .reporting import (HAND_REASONS, hand_reason, machine, plot, report, side_by_side, sources, write_sizes,
                        write_trials)
from .searching import (BATCH_TRIALS, POPULATION, SAMPLERS, SCREEN, SPREAD, STARTS, Search, _objectives, evaluate,
                        neighbours, pareto, progress_line, screen, search)
from .trials import (Outcome, SizingError, Trial, binding, guaranteed_fom, hard_misses, judge_nominal,
                     least_relative, stretch_lost)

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
