#!/usr/bin/env python3
import argparse
import csv
import math
import os
import platform
import re
import statistics
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import sizing, spec  # noqa: E402

SPEC = ROOT / "specs/gmc_cell.toml"
TABLES = ROOT / "build/char"
OUT = ROOT / "build/studies/search_quality"
TEXT = ROOT / "studies/search_quality.txt"
SAMPLERS = ("tpe", "nsga2", "pymoo-nsga2", "random")
SEEDS = (7, 11, 23)
TRIALS = 200
ORIGINS = ("seed", "screened by hand", "sampler")
PRECHECKS = ("not sized", "headroom", "current sigma", "offset sigma", "area", "cm sigma")  # the sizer's order
# hand figure in trials.csv and its precheck limit in the spec
HAND = {"current sigma": ("hand_current_sigma_pct", "current_sigma_pct"),
        "offset sigma": ("hand_offset_mv", "offset_sigma_mv"),
        "area": ("area_estimate_um2", "area_um2")}
CM_SIGMA = ("hand_cm_sigma_mv", "cm_sigma_mv")
# worst figure of each row over the sizing corners
COLUMNS = {"diff_loop.dc_gain_db": "worst_gain_db", "diff_loop.ugf_mhz": "worst_ugf_mhz",
           "diff_loop.pm_deg": "worst_pm_deg", "cmfb_loop.pm_deg": "worst_cmfb_pm_deg",
           "op.total_ua": "worst_current_ua"}
REQUIRED = ("trial", "origin", "status", *COLUMNS.values(), "least_margin", *(pair[0] for pair in HAND.values()),
            CM_SIGMA[0])
TOLERANCE = 1e-5  # relative, trials.csv keeps six significant digits
NUMBER = re.compile(r"(?<![\w.])-?\d+(\.\d+)?(e[-+]?\d+)?(?![\w.])")
HEADROOM = re.compile(r"^(\w+) has ")
SEARCH_TIME = re.compile(r"^\| search time \| (\d+) s \|$", re.M)
COMMAND = re.compile(r"^Command: `(.*)`$", re.M)
WORKERS = re.compile(r"--workers (\d+)\b")


class StudyError(RuntimeError):
    pass


@dataclass
class Record:
    number: int
    origin: str
    status: str  # on target, off target or rejected
    reason: str = ""  # the first precheck failed
    detail: str = ""  # the device or message, numbers left out
    figures: dict = field(default_factory=dict)  # row name -> worst value at the sizing corners
    least_margin: float = math.nan
    hand: dict = field(default_factory=dict)  # trials.csv column -> value, where the precheck got to it


@dataclass
class Summary:
    trials: int
    rejected: Counter
    details: Counter
    simulated: int
    on_target: int
    beyond_on_target: int
    sampler_on_target: int  # of the sampler's own trials, after the starts screened by hand
    first_beyond: int | None
    first_sampler: int | None
    best_beyond: Record | None
    best_sampler: Record | None
    seed: Record
    sized: int
    failing: Counter  # precheck -> sized trials failing it, whatever its place in the order
    alone: Counter  # precheck -> sized trials failing it and no other
    cm_checked: int
    off_target: int
    missed: Counter  # row -> off-target trials missing its target
    missed_alone: Counter
    shortfalls: dict  # row -> shortfalls under the target, in the row's unit


# READING

def _float(text, path, number, column):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{path}, trial {number}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{path}, trial {number}: {column} is {text}")
    return value


def _reason(status, path, number):
    text = status.removeprefix("rejected: ")
    for kind in PRECHECKS:
        if text.startswith(kind + ": "):
            words = text[len(kind) + 2:]
            if kind == "headroom":
                device = HEADROOM.match(words)
                if not device:
                    raise StudyError(f"{path}, trial {number}: headroom rejection names no device: '{status}'")
                return kind, device.group(1)
            return kind, NUMBER.sub("N", words) if kind == "not sized" else ""
    raise StudyError(f"{path}, trial {number}: unknown rejection '{status}' (known: {', '.join(PRECHECKS)})")


def shortfall(row, value):
    """Distance under the target in the row's unit; zero or less is on target."""
    return row.target - value if row.sense == "min" else value - row.target


def _check_targets(record, rows, path):
    # the status must follow from the spec's targets, so trials of another spec are refused
    misses = [shortfall(row, record.figures[row.name]) > TOLERANCE * abs(row.limit) for row in rows]
    close = [shortfall(row, record.figures[row.name]) > -TOLERANCE * abs(row.limit) for row in rows]
    if record.status == "on target" and any(misses):
        raise StudyError(f"{path}, trial {record.number}: on target, but it misses a target of the spec")
    if record.status == "off target" and not any(close):
        raise StudyError(f"{path}, trial {record.number}: off target, but it meets every target of the spec")


def _check_hand(record, limits, path):
    for kind, (column, key) in HAND.items():
        value = record.hand.get(column)
        if value is None:
            raise StudyError(f"{path}, trial {record.number}: sized, but {column} is empty")
        over = value > limits[key] * (1 + TOLERANCE)
        if record.reason == kind and value <= limits[key] * (1 - TOLERANCE):
            raise StudyError(f"{path}, trial {record.number}: rejected for {kind}, but {column} {value:g} "
                             f"is within {limits[key]:g}")
        if record.status != "rejected" and over:
            raise StudyError(f"{path}, trial {record.number}: simulated, but {column} {value:g} is past "
                             f"{limits[key]:g}")


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_trials(path, spec_data):
    """The trials of one run of the sizer, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; the sizer writes trials.csv when its search ends")
    rows = [row for row in spec_data.rows]
    for row in rows:
        if row.figure not in COLUMNS:
            raise StudyError(f"row {row.name}: trials.csv has no worst column for {row.figure}")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in REQUIRED if column not in (reader.fieldnames or [])]
        if missing:
            raise StudyError(f"{path}: no column {', '.join(missing)}")
        for line in reader:
            if None in line or None in line.values():
                raise StudyError(f"{path}, line {reader.line_num}: {len(reader.fieldnames)} fields expected")
            if line["trial"] != str(len(records)):
                raise StudyError(f"{path}, line {reader.line_num}: trial '{line['trial']}', not {len(records)}")
            number = len(records)
            origin = line["origin"]
            if origin not in ORIGINS or (origin == "seed") != (number == 0):
                raise StudyError(f"{path}, trial {number}: origin '{origin}' (the seed is trial 0 and only it)")
            status = line["status"]
            record = Record(number, origin, "rejected" if status.startswith("rejected: ") else status)
            if record.status == "rejected":
                record.reason, record.detail = _reason(status, path, number)
            elif record.status not in ("on target", "off target"):
                raise StudyError(f"{path}, trial {number}: unknown status '{status}'")
            simulated = record.status != "rejected"
            for row in rows:
                text = line[COLUMNS[row.figure]]
                if simulated:
                    record.figures[row.name] = _float(text, path, number, COLUMNS[row.figure])
                elif text:
                    raise StudyError(f"{path}, trial {number}: rejected, but {COLUMNS[row.figure]} is {text}")
            if simulated:
                record.least_margin = _float(line["least_margin"], path, number, "least_margin")
                _check_targets(record, rows, path)
            for column in (*(pair[0] for pair in HAND.values()), CM_SIGMA[0]):
                if line[column]:
                    record.hand[column] = _float(line[column], path, number, column)
            if record.reason != "not sized":
                _check_hand(record, spec_data.precheck, path)
            if (record.reason == "cm sigma" or simulated) and CM_SIGMA[0] not in record.hand:
                raise StudyError(f"{path}, trial {number}: past the other prechecks, but {CM_SIGMA[0]} is empty")
            records.append(record)
    if not records:
        raise StudyError(f"{path} holds no trial, not even the seed")
    return records


# SUMMARY

def best_of(records):
    """The greatest least margin, the first on a tie."""
    best = None
    for record in records:
        if best is None or record.least_margin > best.least_margin:
            best = record
    return best


def summarise(records, spec_data):
    limits = spec_data.precheck
    rows = spec_data.rows
    rejected = Counter(record.reason for record in records if record.status == "rejected")
    details = Counter((record.reason, record.detail) for record in records if record.detail)
    simulated = [record for record in records if record.status != "rejected"]
    beyond = [record for record in simulated if record.origin != "seed"]
    on_target = [record for record in beyond if record.status == "on target"]
    own = [record for record in on_target if record.origin == "sampler"]

    # every precheck that a sized trial fails, whatever the order
    failing, alone = Counter(), Counter()
    sized = [record for record in records if record.reason != "not sized"]
    for record in sized:
        failed = ["headroom"] if record.reason == "headroom" else []
        failed += [kind for kind, (column, key) in HAND.items() if record.hand[column] > limits[key]]
        if record.reason == "cm sigma":
            failed.append("cm sigma")
        failing.update(failed)
        if len(failed) == 1:
            alone.update(failed)
    cm_checked = sum(1 for record in sized if CM_SIGMA[0] in record.hand)

    # targets missed by simulated trials
    missed, missed_alone, shortfalls = Counter(), Counter(), {row.name: [] for row in rows}
    off = [record for record in simulated if record.status == "off target"]
    for record in off:
        short = [(row.name, shortfall(row, record.figures[row.name])) for row in rows]
        names = [name for name, distance in short if distance > 0]
        missed.update(names)
        if len(names) == 1:
            missed_alone.update(names)
        for name, distance in short:
            if distance > 0:
                shortfalls[name].append(distance)

    return Summary(trials=len(records), rejected=rejected, details=details, simulated=len(simulated),
                   on_target=sum(1 for record in simulated if record.status == "on target"),
                   beyond_on_target=len(on_target), sampler_on_target=len(own),
                   first_beyond=on_target[0].number if on_target else None,
                   first_sampler=own[0].number if own else None, best_beyond=best_of(beyond),
                   best_sampler=best_of([record for record in beyond if record.origin == "sampler"]),
                   seed=records[0], sized=len(sized), failing=failing, alone=alone,
                   cm_checked=cm_checked, off_target=len(off), missed=missed, missed_alone=missed_alone,
                   shortfalls=shortfalls)


def pooled(summaries):
    """The counts of several runs added up; firsts and bests stay per run."""
    shortfalls = {}
    for summary in summaries:
        for name, values in summary.shortfalls.items():
            shortfalls.setdefault(name, []).extend(values)
    return Summary(trials=sum(item.trials for item in summaries), rejected=sum((item.rejected for item in summaries),
                   Counter()), details=sum((item.details for item in summaries), Counter()),
                   simulated=sum(item.simulated for item in summaries),
                   on_target=sum(item.on_target for item in summaries),
                   beyond_on_target=sum(item.beyond_on_target for item in summaries),
                   sampler_on_target=sum(item.sampler_on_target for item in summaries), first_beyond=None,
                   first_sampler=None, best_beyond=None, best_sampler=None, seed=summaries[0].seed,
                   sized=sum(item.sized for item in summaries),
                   failing=sum((item.failing for item in summaries), Counter()),
                   alone=sum((item.alone for item in summaries), Counter()),
                   cm_checked=sum(item.cm_checked for item in summaries),
                   off_target=sum(item.off_target for item in summaries),
                   missed=sum((item.missed for item in summaries), Counter()),
                   missed_alone=sum((item.missed_alone for item in summaries), Counter()), shortfalls=shortfalls)


def search_seconds(folder):
    """The sizer's search time from its report.md, and the command it names."""
    path = Path(folder) / "report.md"
    if not path.is_file():
        raise StudyError(f"{path} is missing; the sizer writes it beside trials.csv")
    text = path.read_text()
    found, command = SEARCH_TIME.search(text), COMMAND.search(text)
    if not found or not command:
        raise StudyError(f"{path} names no search time or no command")
    return int(found.group(1)), command.group(1)


def collect(out, samplers, seeds, trials, spec_data):
    """{(sampler, seed): (summary, search seconds, workers)} from each run's folder."""
    result = {}
    for sampler in samplers:
        for seed in seeds:
            folder = Path(out) / f"{sampler}_seed{seed}"
            records = read_trials(folder / "trials.csv", spec_data)
            if len(records) != trials + 1:
                raise StudyError(f"{folder / 'trials.csv'} holds {len(records)} trials, not the seed and {trials}")
            seconds, command = search_seconds(folder)
            asked = f"--sampler {sampler} --trials {trials} --seed {seed} "
            workers = WORKERS.search(command)
            if asked not in command + " " or not workers:
                raise StudyError(f"{folder / 'report.md'} is of another run: {command}")
            result[sampler, seed] = summarise(records, spec_data), seconds, int(workers.group(1))
    return result


# TEXT

def _margin(record):
    if record is None:
        return "none simulated"
    if record.status == "rejected":
        return f"rejected ({record.reason})"
    return f"{record.least_margin:+.3f} (trial {record.number}, {record.status})"


def _row_cell(summary, row):
    count = summary.missed[row.name]
    if not count:
        return "0"
    middle = statistics.median(summary.shortfalls[row.name])
    return f"{count} ({summary.missed_alone[row.name]}) {middle:.3g} {row.unit}"


def _precheck_cell(summary, kind):
    return f"{summary.failing[kind]} ({summary.alone[kind]})"


def text(results, spec_data, trials, seeds, samplers, wall=None):
    rows = spec_data.rows
    limits = spec_data.precheck
    workers = "/".join(str(count) for count in sorted({item[2] for item in results.values()}))
    targets = ", ".join(f"{row.name} {'at least' if row.sense == 'min' else 'at most'} {row.target:g} {row.unit}"
                        for row in rows)
    lines = [f"# keigm size search quality at {spec_data.load_pf:g} pF ({_shown(spec_data.path)}), "
             f"search only, no mismatch candidates.",
             f"# Generated by studies/search_quality.py on {date.today()}, {platform.node()}, "
             f"{len(os.sched_getaffinity(0))} cores, {workers} workers: {trials} trials after the seed, "
             f"seeds {', '.join(map(str, seeds))}.",
             f"# Targets (limit plus the spec's margin, worst of {', '.join(spec_data.corners)}): {targets}.",
             f"# Trial 0 is the seed and trials 1 to {sizing.STARTS} are the starts screened by hand in every "
             "sampler.",
             ""]
    groups = [(sampler, [results[sampler, seed][0] for seed in seeds]) for sampler in samplers]
    everything = pooled([summary for _, summaries in groups for summary in summaries])

    lines += ["## Runs", "",
              f"On target means every row's target at every sizing corner. The starts are the {sizing.STARTS} "
              "trials after the seed from the hand-model screen, the same for every sampler of a seed. Search s is "
              "the sizer's search time, the screen included.", "",
              "| Sampler | Seed | Trials | Rejected by hand | Simulated | On target | Starts on target | "
              "Sampler's own on target | Search s |", "|---|---|---|---|---|---|---|---|---|"]
    for sampler in samplers:
        for seed in seeds:
            summary, seconds, _ = results[sampler, seed]
            lines.append(f"| {sampler} | {seed} | {summary.trials} | {sum(summary.rejected.values())} | "
                         f"{summary.simulated} | {summary.on_target} | "
                         f"{summary.beyond_on_target - summary.sampler_on_target} | {summary.sampler_on_target} | "
                         f"{seconds} |")

    lines += ["", "## Firsts and bests", "",
              "Least margins are relative to the locked limits (the sizer's least_margin), so a trial on target "
              "may hold less than one off target.", "",
              "| Sampler | Seed | First on target after the seed | First of the sampler's own | "
              "Best least margin after the seed | Best of the sampler's own | Seed's least margin |",
              "|---|---|---|---|---|---|---|"]
    for sampler in samplers:
        for seed in seeds:
            summary = results[sampler, seed][0]
            firsts = ["none" if number is None else f"trial {number}"
                      for number in (summary.first_beyond, summary.first_sampler)]
            lines.append(f"| {sampler} | {seed} | {firsts[0]} | {firsts[1]} | {_margin(summary.best_beyond)} | "
                         f"{_margin(summary.best_sampler)} | {_margin(summary.seed)} |")
    lines.append("")

    lines += ["## Rejections by the first precheck failed", "",
              "The sizer stops at the first precheck a trial fails, in this order.", "",
              "| Sampler | Seed | " + " | ".join(PRECHECKS) + " |", "|---|---|" + "---|" * len(PRECHECKS)]
    for sampler, summaries in groups:
        for seed, summary in zip([*seeds], summaries):
            lines.append(f"| {sampler} | {seed} | " + " | ".join(str(summary.rejected[kind]) for kind in PRECHECKS)
                         + " |")
        if len(seeds) > 1:
            total = pooled(summaries)
            lines.append(f"| {sampler} | all | " + " | ".join(str(total.rejected[kind]) for kind in PRECHECKS) + " |")
    lines.append("| every sampler | all | " + " | ".join(str(everything.rejected[kind]) for kind in PRECHECKS)
                 + " |")

    order = ("headroom", *HAND)
    lines += ["", "## Prechecks failed in any order", "",
              f"Of the sized trials, those failing each precheck whatever its place in the order, and in parentheses "
              f"those failing it alone. Limits: headroom at least {limits['headroom_v']:g} V, current sigma at most "
              f"{limits['current_sigma_pct']:g} %, offset sigma at most {limits['offset_sigma_mv']:g} mV, area at most "
              f"{limits['area_um2']:g} um2. The common-mode sigma runs only on trials that pass the other four, so "
              f"it is counted of those.", "",
              "| Sampler | Seed | Sized | " + " | ".join(order) + " | cm sigma |",
              "|---|---|---|" + "---|" * (len(order) + 1)]

    def precheck_line(sampler, seed, summary):
        cells = " | ".join(_precheck_cell(summary, kind) for kind in order)
        cm = f"{summary.failing['cm sigma']} of {summary.cm_checked}"
        return f"| {sampler} | {seed} | {summary.sized} | {cells} | {cm} |"

    for sampler, summaries in groups:
        for seed, summary in zip(seeds, summaries):
            lines.append(precheck_line(sampler, seed, summary))
        if len(seeds) > 1:
            lines.append(precheck_line(sampler, "all", pooled(summaries)))
    lines.append(precheck_line("every sampler", "all", everything))

    lines += ["", "## Rejections by device or message, all seeds", ""]
    if everything.details:
        lines += ["| Sampler | Precheck | Device or message | Trials |", "|---|---|---|---|"]
    else:
        lines.append("No trial was rejected for headroom or as not sized.")
    for sampler, summaries in groups:
        for (kind, detail), count in sorted(pooled(summaries).details.items(), key=lambda item: (-item[1], item[0])):
            lines.append(f"| {sampler} | {kind} | {detail} | {count} |")

    lines += ["", "## Targets missed by the simulated trials off target", "",
              "Each cell gives the trials missing the row's target, in parentheses those missing it alone, and the "
              "median shortfall under the target.", "",
              "| Sampler | Seed | Off target | " + " | ".join(row.name for row in rows) + " |",
              "|---|---|---|" + "---|" * len(rows)]

    def row_line(sampler, seed, summary):
        return (f"| {sampler} | {seed} | {summary.off_target} | " + " | ".join(_row_cell(summary, row) for row in rows)
                + " |")

    for sampler, summaries in groups:
        for seed, summary in zip(seeds, summaries):
            lines.append(row_line(sampler, seed, summary))
        if len(seeds) > 1:
            lines.append(row_line(sampler, "all", pooled(summaries)))
    lines.append(row_line("every sampler", "all", everything))
    if wall is not None:
        lines += ["", f"Wall time of the runs {wall:.0f} s."]
    return "\n".join(lines) + "\n"


# RUNS

def run(sampler, seed, trials, workers, out, spec_data):
    folder = Path(out) / f"{sampler}_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trials.csv", "report.md"):
        (folder / stale).unlink(missing_ok=True)
    line = (f"keigm size {_shown(spec_data.path)} --sampler {sampler} --trials {trials} --seed {seed} "
            f"--workers {workers} --candidates 0 (studies/search_quality.py)")
    with open(folder / "size.log", "w") as log:
        sizing.size(spec_data, sampler, trials, seed, workers, folder, line, TABLES, "session", candidates=0,
                    in_place=None, stream=log)


def _names(text, kind, known=None):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise argparse.ArgumentTypeError(f"no {kind} given")
    if known is not None:
        for item in items:
            if item not in known:
                raise argparse.ArgumentTypeError(f"unknown {kind} '{item}' ({', '.join(known)})")
        return items
    try:
        return [int(item) for item in items]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{kind} must be whole numbers, not '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="keigm size search quality per sampler and seed, search only")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials after the seed")
    parser.add_argument("--seeds", type=lambda text: _names(text, "seeds"), default=list(SEEDS))
    parser.add_argument("--samplers", type=lambda text: _names(text, "samplers", sizing.SAMPLERS),
                        default=list(SAMPLERS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--spec", type=Path, default=SPEC, help="sizing specification (default specs/gmc_cell.toml)")
    parser.add_argument("--out", type=Path, default=OUT, help="one folder per sampler and seed")
    parser.add_argument("--text", type=Path, help=f"summary; {TEXT.relative_to(ROOT)} for the full study, "
                        "else search_quality.txt under --out")
    parser.add_argument("--no-run", action="store_true", help="summarise the folders of earlier runs")
    arguments = parser.parse_args(argv)
    if arguments.trials < 1 or arguments.workers < 1:
        parser.error("--trials and --workers must be 1 or more")
    full = (arguments.trials, arguments.seeds, arguments.samplers) == (TRIALS, list(SEEDS), list(SAMPLERS))
    path = arguments.text or (TEXT if full else arguments.out / "search_quality.txt")
    os.environ["OMP_NUM_THREADS"] = "1"
    spec_data = spec.load(arguments.spec)

    wall = None
    if not arguments.no_run:
        start = time.monotonic()
        for sampler in arguments.samplers:
            for seed in arguments.seeds:
                clock = time.monotonic()
                run(sampler, seed, arguments.trials, arguments.workers, arguments.out, spec_data)
                print(f"search_quality: {sampler} seed {seed} took {time.monotonic() - clock:.0f} s", flush=True)
        wall = time.monotonic() - start
    try:
        results = collect(arguments.out, arguments.samplers, arguments.seeds, arguments.trials, spec_data)
    except StudyError as error:
        sys.exit(f"search_quality: {error}")
    summary = text(results, spec_data, arguments.trials, arguments.seeds, arguments.samplers, wall)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(summary)
    print(summary, end="")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
