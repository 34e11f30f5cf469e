import csv
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import tomli_w

from .. import kit, lookup, netlist, spec
from .prechecks import Hand, precheck
from .searching import pareto
from .trials import SizingError, Trial, adoption_bar, hard_misses, least_relative, stretch_lost

CANDIDATES = 5  # Pareto candidates tried on 30 samples at seven corners

MISMATCH_SAMPLES = 30

PORTS = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"
SIGNOFF_PROJECT = "signoff/gmc_cell.toml"


# MISMATCH ON THE WINNER

# Benches in the order a candidate runs them: the ones that stopped earlier candidates first, so
# that a candidate which misses stops early.
BENCH_ORDER = ("psrr", "diff_loop", "cmfb_loop", "op", "offset", "startup", "cmrr", "swing", "noise", "aggressor")
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+)|, sigma of (\d+) samples)?$")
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


def _key(words, load_change, path, number):
    """The corner and the changes that the row itself sweeps (such as ramp=100n), without the load that
    keigm gave with --at; a load that was not given, or one that is missing, fails."""
    changes = words.split()
    if load_change:
        if load_change not in changes:
            raise SizingError(f"{path}, line {number}: ran at '{words.strip() or 'no change'}', without "
                              f"'{load_change}'")
        changes.remove(load_change)
    elif any(change.startswith("cload=") for change in changes):
        raise SizingError(f"{path}, line {number}: ran at '{words.strip()}', not at the bench's own load")
    return "".join(f" {change}" for change in changes)


def read_values(path, rows, load_change=""):
    """signoff's values.csv as {row: {where: [values by sample number]}}, or {row: {where: Sigma}} for a
    sigma row, where is the corner with the changes that the row sweeps. A row without samples comes back
    as one value a corner. Every line must carry the load given with --at, such as cload=4p. Any odd line
    fails, and so does a row that misses one of its corners."""
    if not path.is_file():
        raise SizingError(f"{path} is missing; signoff sim wrote no values")
    by_name = {row.name: row for row in rows}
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
            row = by_name.get(line["row"])
            if row is None:
                continue
            key = where.group(1) + _key(where.group(2), load_change, path, number)
            kind = "sigma" if where.group(4) else "worst" if where.group(3) else "nominal"
            expected = row.statistic if row.statistic == "sigma" else "worst" if row.samples > 1 else "nominal"
            if kind != expected:
                raise SizingError(f"{path}, line {number}: a {kind} line for the row {row.name}, which is judged "
                                  f"by its {expected} value")
            if kind == "sigma":
                sigmas.setdefault(row.name, {})[key] = Sigma(value, int(where.group(4)))
            else:
                samples = found.setdefault(row.name, {}).setdefault(key, {})
                sample = int(where.group(3)) if where.group(3) else 1
                if sample in samples:
                    raise SizingError(f"{path}, line {number}: a second value of {row.name} at {line['where']}")
                samples[sample] = value
    result = {}
    for row in rows:
        if row.name in sigmas:
            result[row.name] = sigmas[row.name]
        elif row.name in found:
            result[row.name] = {}
            for key, samples in found[row.name].items():
                if sorted(samples) != list(range(1, len(samples) + 1)):
                    raise SizingError(f"{path}: row {row.name} at {key} has samples {sorted(samples)}, not 1 to N")
                result[row.name][key] = [samples[number] for number in range(1, len(samples) + 1)]
        else:
            continue
        missing = [corner for corner in row.corners if not any(key.split()[0] == corner for key in result[row.name])]
        if missing:
            raise SizingError(f"{path}: row {row.name} has no value at {', '.join(missing)}")
    return result


def judge_sigma(row, sigmas):
    """Verdict of a sigma row from signoff's sigma at each corner; the greatest, the first on a tie."""
    if not sigmas:
        raise SizingError(f"row {row.name}: no sigma to judge")
    corner, worst = max(sigmas.items(), key=lambda item: item[1].value)
    return spec.Verdict(row=row, value=worst.value, corner=corner, sample=None, count=worst.count,
                        margin=row.limit - worst.value, hit=worst.value <= row.limit,
                        on_target=worst.value <= row.target)


def judge_values(row, values):
    """Verdict of a row on what read_values gave, each corner and swept change on its own."""
    if row.statistic == "sigma":
        return judge_sigma(row, values)
    return spec.judge(dataclasses.replace(row, corners=tuple(values)), values)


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


def not_run(row, cell):
    """Why the mismatch stage leaves a row out, or "" when it runs it."""
    if row.bench == cell:
        return "a figure of the layout; the hand area estimate stands in"
    if not row.deck.is_file():
        return f"no bench benches/{row.bench}.sp yet"
    return ""


def _project(root):
    path = Path(root) / SIGNOFF_PROJECT
    if not path.is_file():
        raise SizingError(f"{path} is missing; the candidates run the benches and rows that it configures")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def bench_entry(bench, root=spec.ROOT):
    """The bench's [[bench]] table from the project's signoff configuration, post script and all."""
    path, data = _project(root)
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            return dict(entry)
    raise SizingError(f"{path} configures no bench {bench}")


def candidate_rows(spec_data, root=spec.ROOT):
    """Every row of the lock and of the project's configuration; the project's own come last."""
    path, _ = _project(root)
    try:
        return spec.locked_rows(spec_data, root, every=True) + spec.project_rows(spec_data, path, root)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None


def _area_verdict(row, area_um2):
    return spec.judge(dataclasses.replace(row, corners=("the hand area estimate",)),
                      {"the hand area estimate": [area_um2]})


def mismatch(sizes, name, spec_data, folder, root=spec.ROOT, stream=None, cores=None, stop_on_miss=False,
             area_um2=None):
    """Every row of the lock and of the project's signoff configuration on the schematic at the spec's load,
    each with its own samples (30 for the sampled rows) at each of its corners. With stop_on_miss the benches
    after the first one whose binding or project row misses are left out. The area comes from the hand
    estimate when one is given. Rows left out come back with the reason."""
    stream = stream or sys.stderr
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "gmc_cell.spice"
    schematic.write_text(netlist.render(sizes))
    every = candidate_rows(spec_data, root)
    rows = [row for row in every if not not_run(row, spec_data.cell)]
    benches = sorted({row.bench for row in rows}, key=lambda bench: (
        BENCH_ORDER.index(bench) if bench in BENCH_ORDER else len(BENCH_ORDER), bench))
    at = load_changes(benches, spec_data.load_pf, root)
    load_change = at[0] if at else ""
    project = _project(root)[1]
    config = folder / "signoff.toml"
    text = tomli_w.dumps({"include": _relative(spec_data.limits, root), "name": name,
                          "cell": [{"name": spec_data.cell, "schematic": _relative(schematic, root), "ports": PORTS}],
                          "bench": [bench_entry(bench, root) for bench in benches],
                          "spec": project.get("spec", [])})
    config.write_text("# written by keigm size for one candidate; signoff sim runs its benches\n" + text)
    verdicts, skipped, stopped = [], [], ""
    for bench in benches:
        bench_rows = [row for row in rows if row.bench == bench]
        if stopped:
            skipped += [(row, f"the candidate had already missed {stopped}") for row in bench_rows]
            continue
        stream.write(f"keigm size: {name}, {bench} at every corner of its rows\n")
        command = ["signoff", "sim", _relative(config, root), bench, "--schematic"]
        command += [word for change in at for word in ("--at", change)]
        command += ["-j", str(cores)] if cores else []
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        (folder / f"{bench}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        # signoff sim exits 1 when a row is missed or a sample gives no value (a measure that
        # finds nothing) and still ends with its closing line; anything else is an error.
        missing = {match.group(1): match.group(2) for match in UNMEASURED.finditer(done.stdout)}
        if done.returncode not in (0, 1) or not done.stdout.rstrip().splitlines()[-1:] \
                or not done.stdout.rstrip().splitlines()[-1].startswith("Not a sign-off."):
            raise SizingError(f"{' '.join(command)} exited with {done.returncode}: "
                              f"{(done.stderr or done.stdout).strip().splitlines()[-1:]}")
        table = Path(root) / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
        values = read_values(table, [row for row in bench_rows if row.name not in missing], load_change)
        for row in bench_rows:
            if row.name in missing:
                verdicts.append(spec.Verdict(row=row, value=math.nan, corner="", sample=None, count=0,
                                             margin=-math.inf, hit=False, on_target=False,
                                             note=f"not measured: {missing[row.name]}"))
            elif row.name not in values:
                raise SizingError(f"signoff sim gave no values for row {row.name} of {name}")
            else:
                verdicts.append(judge_values(row, values[row.name]))
        missed = [verdict.row.name for verdict in verdicts[-len(bench_rows):]
                  if not verdict.hit and not verdict.row.stretch]
        if stop_on_miss and missed:
            stopped = ", ".join(missed)
    for row in every:
        if reason := not_run(row, spec_data.cell):
            if row.bench == spec_data.cell and area_um2 is not None:
                verdicts.append(_area_verdict(row, area_um2))
            else:
                skipped.append((row, reason))
    order = [row.name for row in every]
    verdicts.sort(key=lambda verdict: order.index(verdict.row.name))
    skipped.sort(key=lambda item: order.index(item[0].name))
    return verdicts, skipped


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
    """Pareto candidates, the design in place and the seed on every row at every corner; the best trial too
    when no trial is on target, so that the seed has a trial beside it.

    A candidate is adopted when it holds every binding and project row, keeps every stretch row that the
    design in place holds, and beats the design in place's least relative margin on the binding rows. A
    candidate stops at the first bench where it misses, since it can no longer be adopted.
    """
    stream = stream or sys.stderr
    stem = spec_data.path.stem

    def sampled(trial, name=None, stop_on_miss=False):
        if trial.number not in outcome.sampled:
            name = name or f"trial{trial.number}"
            outcome.sampled[trial.number] = mismatch(trial.sizes, f"{stem}_{name}", spec_data,
                                                     Path(work) / "candidates" / name, root, stream, cores,
                                                     stop_on_miss, trial.hand.get("area_um2"))
        return outcome.sampled[trial.number]

    if not candidates:
        return outcome
    front = pareto(outcome.trials)
    if front:
        bar, bar_verdicts = -math.inf, []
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
            bar_verdicts = [] if outcome.in_place_rejected else outcome.in_place[0]
        for trial in front[:candidates]:
            verdicts, skipped = sampled(trial, stop_on_miss=True)
            missed, lost = hard_misses(verdicts), stretch_lost(verdicts, bar_verdicts)
            if missed:
                note = f"not adopted, its worst sample misses {', '.join(missed)}"
            elif lost:
                note = f"not adopted, it misses the stretch rows {', '.join(lost)} that the design in place holds"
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
