import csv
import math
import os
import platform
import subprocess
from pathlib import Path

from .. import netlist, spec
from ..topology import folded_cascode as topology
from .candidates import MISMATCH_SAMPLES
from .trials import SizingError, guaranteed_fom, least_relative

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
    "cmfb_phase_margin": lambda row, hand, *_: (f"by hand {hand['cmfb_pm_deg']:.1f} deg and {hand['cmfb_gm_db']:.1f} dB "
                                                f"of CMFB margin at ff_hot"),
    "cmfb_gain_margin": lambda row, hand, *_: (f"by hand {hand['cmfb_gm_db']:.1f} dB and {hand['cmfb_pm_deg']:.1f} deg "
                                               f"of CMFB margin at ff_hot; the hand loop reads the gain margin high "
                                               f"at 1 pF"),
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
        # a project row takes the reason of the locked row of its figure, held to its own limit
        kin = [locked.name for locked in spec.locked_rows(spec_data, every=True) if locked.figure == row.figure]
        reason = HAND_REASONS.get(kin[0]) if kin else None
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


NM_DIGITS = 3  # sizes in um to the nanometre, finer than the kit's 5 nm grid


def _number(value):
    """A size as TOML: an integer as it is, a float to the nanometre, so that a length drawn as
    0.89 + 7.15 is written 8.04 and not 8.040000000000001."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"size {value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    return repr(round(value, NM_DIGITS) + 0.0)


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
    columns = ["trial", "origin", "status", "pareto", "stretch_prechecks_missed", "worst_current_ua", "worst_ugf_mhz", "worst_gain_db",
               "worst_pm_deg", "worst_cmfb_pm_deg", "least_margin", "hand_offset_mv", "hand_current_sigma_pct",
               "area_estimate_um2", "hand_cm_sigma_mv", "hand_cmfb_pm_deg", *names]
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
            hand = [trial.hand.get(key, "") for key in ("offset_mv", "current_sigma_pct", "area_um2", "cm_sigma_mv",
                                                         "cmfb_pm_deg")]
            writer.writerow([trial.number, trial.origin, status, "yes" if trial.number in chosen else "",
                             "; ".join(kind for kind, *_ in trial.stretch_missed),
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


def _figure(value, form=".4g"):
    """A figure in four digits, whole from 10,000 up (an area), where the g format would go to an exponent."""
    if abs(value) >= 1e4 and math.isfinite(value):
        return f"{value:{form[0] if form[0] == '+' else ''}.0f}"
    return f"{value:{form}}"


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
        lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | {_figure(verdict.value)} {row.unit} | "
                     f"{_where(verdict)} | {_figure(verdict.margin, '+.3g')} | {_status(verdict)}{why} |")
    for row, words in skipped:
        lines.append(f"| {row.name} | {_bound(row)} | {row.target:g} | | | | not run: {words} |")
    return lines


def _cell(verdict):
    if verdict.note:
        return f"MISSED, {verdict.note}"
    return f"{_figure(verdict.value)} {verdict.row.unit} at {_where(verdict)}, {_status(verdict)}"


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
    foms = [guaranteed_fom(verdicts, spec_data.load_pf) for _, _, (verdicts, _) in runs]
    lines.append("| guaranteed FOM | | | " + " | ".join(_fom(fom) for fom in foms) + " | worst-sample UGF times the "
                 "load over the worst-sample current |")
    return lines


def _fom(fom):
    return "not measured" if fom is None else f"{fom:.0f} MHz pF/mA"


def _shown(path):
    try:
        return Path(path).resolve().relative_to(spec.ROOT).as_posix()
    except ValueError:
        return str(path)


def _run_section(outcome, spec_data):
    trials = outcome.trials
    rejected = [trial for trial in trials if trial.rejected and not trial.simulated]
    simulated = [trial for trial in trials if trial.simulated]
    reasons = {}
    for trial in rejected:
        reasons[trial.reject_kind] = reasons.get(trial.reject_kind, 0) + 1
    seconds = outcome.seconds
    return ["## Run", "",
            "| Item | Value |", "|---|---|",
            f"| specification | {_shown(spec_data.path)} (limits from {_shown(spec_data.limits)}) |",
            f"| load | {spec_data.load_pf:g} pF per output |",
            f"| sizing corners | {', '.join(spec_data.corners)} |",
            f"| trials | {len(trials)} (the seed and {len(trials) - 1} from the sampler) |",
            f"| rejected before simulation | {len(rejected)} |",
            *[f"| rejected for {kind} | {count} |" for kind, count in sorted(reasons.items())],
            f"| simulated | {len(simulated)} |",
            f"| simulated although a stretch precheck missed (ranked behind) | "
            f"{len([trial for trial in simulated if trial.stretch_missed])} |",
            f"| on target at every sizing corner | {len([trial for trial in simulated if trial.feasible])} |",
            f"| ngspice bench runs | {outcome.benchmark.get('runs', 0)} |",
            f"| search time | {seconds.get('search', 0):.0f} s |",
            f"| mismatch time | {seconds.get('mismatch', 0):.0f} s |",
            f"| total time | {seconds.get('total', 0):.0f} s |", ""]


def _every_row_section(outcome, spec_data):
    seed = outcome.seed
    lines = ["## Every row on 30 samples, the seed beside the winner", ""]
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
    return lines


def _seed_section(seed):
    lines = ["## Seed", "",
             "The seed takes gm/ID and L per role from the topology's seed values and the tail current at which "
             "the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.", ""]
    for note in seed.notes:
        lines += [f"Note that {note}.", ""]
    if seed.rejected:
        lines += [f"Seed rejected before simulation: {seed.rejected}.", ""]
    if seed.verdicts:
        lines += _row_table(seed.verdicts) + [""]
    return lines


def _trial_section(trial, verdicts, skipped, note, reason, load_pf):
    lines = [f"### Trial {trial.number}: {note}", ""]
    if trial.simulated:
        lines += [f"Nominal worst at the sizing corners: {trial.current:.2f} uA, {trial.ugf:.2f} MHz, "
                  f"{trial.gain:.2f} dB, least relative margin {trial.least_margin():+.3f}."]
    if trial.rejected:
        lines += [f"Rejected before simulation: {trial.rejected}."]
    hand = trial.hand
    words = [f"{label} {hand[key]:{form}} {unit}" for key, label, form, unit in (
        ("offset_mv", "offset sigma", ".2f", "mV"), ("current_sigma_pct", "current sigma", ".2f", "%"),
        ("cm_sigma_mv", "common-mode sigma", ".2f", "mV"), ("cmfb_headroom_v", "CMFB headroom", ".3f", "V"),
        ("cmfb_pm_deg", "CMFB phase margin at ff_hot", ".1f", "deg"),
        ("area_um2", "area estimate", ".0f", "um2")) if key in hand]
    if words:
        lines += [f"Hand estimates at ss_cold: {', '.join(words)}."]
    if trial.stretch_missed:
        lines += [f"Stretch prechecks missed, so ranked behind the trials that hold them: "
                  f"{'; '.join(f'{kind}, {words}' for kind, words, _ in trial.stretch_missed)}."]
    lines.append("")
    if verdicts:
        fom = guaranteed_fom(verdicts, load_pf)
        lines += [f"Least relative margin on the binding rows {least_relative(verdicts):+.3f}, guaranteed FOM "
                  f"{_fom(fom)}.", ""]
        lines += _row_table(verdicts, skipped, reason) + [""]
    return lines


def _candidates_section(outcome, spec_data, in_place):
    def reason_of(trial):
        return lambda row: hand_reason(row, trial.hand, spec_data)

    seed = outcome.seed
    lines = ["## Candidates on 30 mismatch samples at every locked corner", ""]
    if outcome.in_place:
        verdicts, skipped = outcome.in_place
        lines += [f"Design in place ({_shown(in_place) if in_place else 'given'}), least relative margin on the "
                  f"binding rows {least_relative(verdicts):+.3f}, guaranteed FOM "
                  f"{_fom(guaranteed_fom(verdicts, spec_data.load_pf))}:", ""]
        lines += _row_table(verdicts, skipped, reason_of(outcome.in_place_trial)) + [""]
        if outcome.in_place_rejected:
            lines += [f"The design in place fails the precheck ({outcome.in_place_rejected}), so it sets no bar "
                      "that a candidate must beat.", ""]
    shown_trials = list(outcome.candidates)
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
        lines += _trial_section(trial, verdicts, skipped, note, reason_of(trial), spec_data.load_pf)
    return lines


HAND_CORNER = "ss_cold"  # the corner of the hand figures that reasons and the trade quote


def _ugf_at(hand, current_ua):
    """UGF in MHz by hand when the supply is current_ua and the tail takes all that differs."""
    gm_id = hand["gm1_us"] / (hand["tail_ua"] / 2)
    tail = current_ua - (hand["total_ua"] - hand["tail_ua"])
    return max(tail, 0.0) / 2 * gm_id * hand["gm_us"] / hand["gm1_us"] / (2 * math.pi * hand["c_out_pf"])


def _trade_section(outcome, spec_data):
    """The two ends of the UGF against current trade among the simulated trials, beside the hand model's."""
    ugf_limit = spec_data.row("unity_gain_frequency").limit
    current_limit = spec_data.row("total_current").limit
    simulated = [trial for trial in outcome.trials if trial.simulated]
    under = [trial for trial in simulated if trial.current <= current_limit]
    over = [trial for trial in simulated if trial.ugf >= ugf_limit]
    lines = ["## UGF against current", "",
             f"The two ends of the trade at {spec_data.load_pf:g} pF per output: the greatest worst UGF of a trial "
             f"whose worst current holds {current_limit:g} uA, and the least worst current of a trial whose worst "
             f"UGF holds {ugf_limit:g} MHz, both nominal at the sizing corners whatever the other rows. The hand "
             "model gives the seed's figures at ss_cold, where the UGF is least, and the tail alone moves. Its supply "
             "is taken to the worst corner by the ratio of the seed's simulated worst current to its current at "
             "ss_cold.", "",
             "| End | Trial | Worst UGF | Worst current | Hand model |", "|---|---|---|---|---|"]
    hand = outcome.seed.hand
    try:
        # the hand model's supply is at ss_cold and the trials' worst current at the hottest, fastest corner,
        # so the hand supply goes over by the seed's own simulated ratio of the two
        spread = outcome.seed.current / outcome.seed.figures[HAND_CORNER]["op.total_ua"]
        hand_ugf = f"{_ugf_at(hand, current_limit / spread):.2f} MHz at {current_limit:g} uA"
        hand_current = f"{_ugf_need(hand, ugf_limit)[3] * spread:.1f} uA for {ugf_limit:g} MHz"
    except (KeyError, ZeroDivisionError, ValueError):
        hand_ugf = hand_current = "no hand figure of the seed"
    for label, found, words in ((f"best UGF at {current_limit:g} uA", under, hand_ugf),
                                (f"least current at {ugf_limit:g} MHz", over, hand_current)):
        if not found:
            lines.append(f"| {label} | none simulated | | | {words} |")
            continue
        best = max(found, key=lambda trial: trial.ugf) if found is under else min(found, key=lambda trial: trial.current)
        lines.append(f"| {label} | {best.number} | {best.ugf:.2f} MHz | {best.current:.1f} uA | {words} |")
    return lines + [""]


def _result_section(outcome):
    beats = " and beats the design in place on the least relative margin" if outcome.in_place else ""
    if outcome.adopted:
        lines = ["## Result", "", f"Trial {outcome.adopted.number} meets every binding row on its worst sample"
                 f"{beats}. Its sizes are in sizes.toml.", ""]
        lines += ["| Variable | Value | Unit | Role |", "|---|---|---|---|"]
        for variable in topology.VARIABLES:
            lines.append(f"| {variable.name} | {outcome.adopted.values[variable.name]:.4g} | {variable.unit} | "
                         f"{variable.about} |")
        return lines + [""]
    if outcome.candidates:
        words = ("No candidate met every binding row on its worst sample"
                 + (" and beat the design in place" if outcome.in_place else "") + ", so this run wrote no sizes.toml.")
    elif any(trial.feasible for trial in outcome.trials):
        words = "No candidate was run on mismatch, so this run wrote no sizes.toml."
    else:
        words = ("No trial was on target at every sizing corner, so none was a candidate and this run wrote no "
                 "sizes.toml.")
    return ["## Result", "", words, ""]


def report(outcome, spec_data, arguments_line, started, in_place=None):
    lines = [f"# keigm size report, {spec_data.cell}", "",
             f"Command: `{arguments_line}`", "",
             f"Started {started}, on {machine()}, sources at {sources()}.", ""]
    lines += _run_section(outcome, spec_data)
    lines += _every_row_section(outcome, spec_data)
    lines += _seed_section(outcome.seed)
    lines += _candidates_section(outcome, spec_data, in_place)
    lines += _trade_section(outcome, spec_data)
    lines += _result_section(outcome)
    return "\n".join(lines)
