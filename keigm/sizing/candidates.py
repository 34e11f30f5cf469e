import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, lookup, netlist, spec
from .prechecks import Hand, precheck
from .searching import pareto
from .trials import SizingError, Trial, adoption_bar, binding, least_relative

CANDIDATES = 5  # Pareto candidates tried on 30 samples at seven corners

MISMATCH_SAMPLES = 30

PORTS = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"
SIGNOFF_PROJECT = "signoff/gmc_cell.toml"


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
