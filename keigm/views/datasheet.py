import argparse
import csv
import datetime
import json
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "keigm/views/datasheet.py"
CELL = "gmc_cell"
CONFIG = "signoff/gmc_cell.toml"
SCHEMATIC = "build/gmc_cell/gmc_cell.spice"
NAME = f"{CELL}_datasheet"

PORTS = {  # direction, role
    "VINP": ("input", "positive input, common mode at VCM in the integrator"),
    "VINN": ("input", "negative input"),
    "VOUTP": ("output", "positive current output into its load capacitor, in phase with VINP"),
    "VOUTN": ("output", "negative current output into its load capacitor"),
    "CMSENSEP": ("input", "CMFB sense input, tied to VOUTP outside the cell"),
    "CMSENSEN": ("input", "CMFB sense input, tied to VOUTN outside the cell"),
    "VCM": ("input", "output common-mode reference"),
    "VDDA": ("supply", "analog supply"),
    "VSSA": ("supply", "analog ground, substrate and p-well tie"),
}

LOOPS = (  # bench, title
    ("diff_loop", "Differential loop"),
    ("cmfb_loop", "Common-mode loop"),
)
LOOP_FIGURES = ("ugf_mhz", "pm_deg")
HISTOGRAMS = ("dc_gain", "unity_gain_frequency", "total_current", "psrr_vdd_diff")

# Figures that the benches print and that may have no row: figure, words, unit.
UNLIMITED = (
    ("psrr.vdd_cm_db", "Attenuation from VDDA to the output common mode at 1 MHz, in unity feedback", "dB"),
    ("psrr.vss_cm_db", "Attenuation from VSSA to the output common mode at 1 MHz, in unity feedback", "dB"),
    ("psrr.vss_diff_db", "PSRR from VSSA to the differential output at 1 MHz", "dB"),
    ("cmrr.cmrr_1k_db", "CMRR at 1 kHz", "dB"),
    ("cmrr.cmrr_1meg_db", "CMRR at 1 MHz", "dB"),
    ("cmfb_loop.ugf_mhz", "CMFB loop unity-gain frequency", "MHz"),
    ("noise.input_10k_nv", "Input-referred noise density at 10 kHz", "nV/rtHz"),
    ("swing.swing_1db_vppd", "Differential output range within 1 dB of the peak gain", "V"),
    ("aggressor.bounce_peak_mv", "Peak VDDA bounce while the inverter chain toggles", "mV"),
    ("aggressor.diff_peak_mv", "Peak differential output disturbance while the inverter chain toggles", "mV"),
    ("aggressor.cm_peak_mv", "Peak output common-mode disturbance while the inverter chain toggles", "mV"),
)
LOG_UNITS = ("dB", "deg", "")  # margins in the unit; all others relative to the limit

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
SWING_NOTE = ("The swing rows are judged at the locked corners only, and at the crossing ff, 1.08 V, 85 C with low "
              "R and C, which no locked corner holds, the swing fails `swing_low_supply` and the stretch row `swing` "
              "(gmc_cell design note, Crossings).")
MODEL_PLACEHOLDER = ("The Verilog-A model of the cell is not described here yet. This section will say what it "
                     "leaves out (noise, slewing and mismatch beyond its offset parameter) once the generator is "
                     "given that text with --model-notes.")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    locked: bool
    samples: int
    statistic: str

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".rstrip()
        return f"at most {self.high:g} {self.unit}".rstrip()

    def margin(self, value):
        """Distance from the nearer limit in the unit, positive when the value holds."""
        distances = []
        if self.low is not None:
            distances.append((value - self.low, self.low))
        if self.high is not None:
            distances.append((self.high - value, self.high))
        return min(distances)

    def relative(self):
        return self.unit not in LOG_UNITS


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass
class Verdict:
    row: Row
    worst: Value | None  # None when the run has no value of the row
    count: int

    @property
    def status(self):
        if self.worst is None:
            return "not run"
        return "met" if self.row.margin(self.worst.value)[0] >= 0 else "missed"


# CONFIGURATION

def _toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def _number(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{path}: row {entry.get('name')} has {key} = {value!r}, not a number")
    return float(value)


def read_config(config, root):
    """Rows, corners and bench decks of the configuration and the lock that it includes."""
    config = Path(config)
    data = _toml(config)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    locks = []
    for name in included:
        path = Path(root) / name
        locks.append((path, _toml(path)))

    rows, corners, benches = [], {}, {}
    for path, part, locked in [*((path, part, True) for path, part in locks), (config, data, False)]:
        for entry in part.get("corner", []):
            corners[entry["name"]] = entry
        for entry in part.get("bench", []):
            benches[entry["name"]] = Path(root) / entry["deck"] if "deck" in entry else None
        for entry in part.get("spec", []):
            name = entry.get("name")
            if not name or "figure" not in entry:
                raise DatasheetError(f"{path}: every [[spec]] needs a name and a figure")
            low, high = _number(entry, "min", path), _number(entry, "max", path)
            if low is None and high is None:
                raise DatasheetError(f"{path}: row {name} has neither min nor max")
            if any(row.name == name for row in rows):
                raise DatasheetError(f"{path}: row {name} is listed twice")
            rows.append(Row(name, entry["figure"], low, high, entry.get("unit", ""), entry.get("about", name),
                            bool(entry.get("stretch", False)), locked, int(entry.get("samples", 0)),
                            entry.get("statistic", "worst")))
    if not rows:
        raise DatasheetError(f"{config} and its includes list no [[spec]] row")
    if not corners:
        raise DatasheetError(f"{config} and its includes list no [[corner]]")
    return rows, corners, benches


# RUN

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run has no spec values (was the spec check run?)")
    values = []
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {','.join(VALUES_HEADER)}")
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: value '{text}' is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise DatasheetError(f"{path} line {number}: garbled line {','.join(fields)}")
            values.append(Value(row, where, value, unit, netlist, number))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def _cells(line):
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
    if len(cells) > len(TABLE_HEADER):
        # an about text with a bar of its own
        extra = len(cells) - len(TABLE_HEADER) + 1
        cells = ["|".join(cells[:extra]), *cells[extra:]]
    return cells


def read_table(path):
    """{about: (status, worst)} of signoff's spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run has no spec table (was the spec check run?)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or _cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        about, worst, status = cells[0], cells[2], cells[7]
        try:
            table[about] = (status, float(worst))
        except ValueError:
            raise DatasheetError(f"{path} line {number}: worst value '{worst}' is not a number") from None
    return table


def corner_of(where, corners):
    first = re.split(r"[ ,]", where, maxsplit=1)[0]
    return first if first in corners else None


def worst(row, values):
    """The value with the least margin; the first of equals in file order."""
    found = [value for value in values if value.row == row.name]
    if not found:
        return Verdict(row, None, 0)
    for value in found:
        if value.unit != row.unit:
            raise DatasheetError(f"values.csv line {value.line}: row {row.name} in '{value.unit}', "
                                 f"the configuration gives '{row.unit}'")
    least = min(found, key=lambda value: row.margin(value.value)[0])
    return Verdict(row, least, len(found))


def judge(rows, values, table):
    """Every row's verdict, held against signoff's own table of the same run."""
    verdicts = [worst(row, values) for row in rows]
    abouts = {row.about for row in rows}
    for about in table:
        if about not in abouts:
            raise DatasheetError(f"spec/table.md has the row '{about[:60]}', which the configuration does not "
                                 f"list: the run is of another configuration")
    for verdict in verdicts:
        row = verdict.row
        if row.about not in table:
            if verdict.worst is not None:
                raise DatasheetError(f"values.csv holds {row.name}, which spec/table.md does not list")
            continue
        if verdict.worst is None:
            raise DatasheetError(f"spec/table.md judges {row.name}, which values.csv holds no value of")
        status, printed = table[row.about]
        expected = verdict.status + (" (stretch)" if row.stretch else "")
        if status != expected:
            raise DatasheetError(f"{row.name}: spec/table.md says '{status}', the values give '{expected}'")
        if not math.isclose(printed, verdict.worst.value, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"{row.name}: spec/table.md gives the worst as {printed:g}, the values "
                                 f"give {verdict.worst.value:g}")
    return verdicts


def run_label(run_dir, run_name):
    report = Path(run_dir) / "report.json"
    parts = [f'"{run_name}"'] if run_name else []
    if report.is_file():
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{report} holds no verdict") from None
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        parts.append(f"report.json of {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}")
    elif not run_name:
        raise DatasheetError(f"{report} is missing: give the run a name (--run-name)")
    return ", ".join(parts)


def log_figures(spec_dir, figure, corners):
    """(where, value) of a figure that the bench's runs printed in their logs."""
    bench, name = figure.split(".", 1)
    found = []
    folder = Path(spec_dir) / bench
    if not folder.is_dir():
        return found
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        for log in ("run.log", "post.log"):
            path = run / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match and match[1] == name:
                    found.append((_where(run.name, corners), float(match[2])))
                    break
    return found


def _where(folder, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            return (corner + " " + folder[len(corner) + 1:].replace("_", " ")).strip()
    return folder.replace("_", " ")


def ports(schematic):
    path = Path(schematic)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: render it with keigm netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            names = words[2:]
            unknown = [name for name in names if name not in PORTS]
            if unknown:
                raise DatasheetError(f"{path}: port {', '.join(unknown)} has no role in {GENERATOR}")
            return names
    raise DatasheetError(f"{path} has no .subckt {CELL} line")


# PLOTS

def loop_deck(bench_text, corner, netlist):
    title, rest = bench_text.split("\n", 1)
    lines, found = [], False
    for line in rest.splitlines():
        if line.lower().startswith(".param"):
            line, count = re.subn(r"\bvdd=\S+", f"vdd={corner.vdd:g}", line)
            found = found or bool(count)
        if line.strip().lower() == ".endc":
            lines += ["set wr_singlescale", "set wr_vecnames", "wrdata bode.txt loop_db loop_deg"]
        lines.append(line)
    if not found:
        raise DatasheetError("the loop bench sets no vdd in a .param line")
    if not any(re.match(r"let\s+loop_(db|deg)\b", line.strip()) for line in lines):
        raise DatasheetError("the loop bench defines no loop_db or loop_deg")
    params = [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", *params,
                      f".include {Path(netlist).resolve()}", *lines]) + "\n"


def run_loop(deck_path, corner, netlist, folder):
    """Frequency, loop gain in dB and phase in degrees, and the printed figures."""
    if not Path(deck_path).is_file():
        raise DatasheetError(f"bench {deck_path} is missing")
    try:
        run = spice.run(loop_deck(Path(deck_path).read_text(), corner, netlist), folder, "loop.sp")
    except spice.SpiceError as error:
        raise DatasheetError(f"the loop run at {corner.name} failed: {error}") from None
    table = Path(folder) / "bode.txt"
    if not table.is_file():
        raise DatasheetError(f"{deck_path} at {corner.name} wrote no bode.txt")
    rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    try:
        frequency, gain, phase = (list(column) for column in zip(*[[float(x) for x in row[:3]] for row in rows]))
    except ValueError:
        raise DatasheetError(f"{table} is garbled") from None
    return frequency, gain, phase, run.figures()


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def bode_plot(curves, title, path):
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    for label, (frequency, gain, phase, _) in curves:
        top.semilogx(frequency, gain, label=label)
        bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(title)
    top.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def histogram_plot(panels, title, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 2, figsize=(6.4, 4.4), dpi=90)
    for axis in axes.flat[len(panels):]:
        axis.set_visible(False)
    for axis, (label, unit, numbers) in zip(axes.flat, panels):
        axis.hist(numbers, bins=10, color="tab:blue", edgecolor="white")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel(unit)
        axis.set_ylabel("samples")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


# TEXT

def _number_text(value):
    return f"{value:.5g}"


def _margin_text(row, value):
    distance, limit = row.margin(value)
    if row.relative() and limit != 0:
        return f"{100 * distance / abs(limit):+.1f} %"
    return f"{distance:+.4g} {row.unit}".rstrip()


def _short(about):
    return re.split(r": |; ", about, maxsplit=1)[0]


def _path_text(path, root, run_dir):
    path = Path(path).resolve()
    bases = [(Path(run_dir).resolve(), "of the run")] if run_dir else []
    for base, words in (*bases, (Path(root).resolve(), "")):
        if path.is_relative_to(base):
            return f"`{path.relative_to(base)}` {words}".rstrip()
    return f"`{path}`"


def _netlist_kind(path):
    head = "\n".join(Path(path).read_text().splitlines()[:3]).lower()
    return "extracted" if "extracted" in head else "schematic"


def spec_table(verdicts):
    lines = ["| Row | About | Limit | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row, value = verdict.row, verdict.worst
        if value is None:
            lines.append(f"| `{row.name}` | {_short(row.about)} | {row.limit_text()} | not in this run | | | not run |")
            continue
        status = verdict.status + (" (stretch)" if row.stretch else "")
        lines.append(f"| `{row.name}` | {_short(row.about)} | {row.limit_text()} | "
                     f"{_number_text(value.value)} {row.unit} | {value.where} | {_margin_text(row, value.value)} | "
                     f"{status} |".replace("  |", " |"))
    return lines


def _spread(pairs, unit):
    least = min(pairs, key=lambda pair: pair[1])
    greatest = max(pairs, key=lambda pair: pair[1])
    return (f"{_number_text(least[1])} {unit} | {least[0]} | {_number_text(greatest[1])} {unit} | {greatest[0]} | "
            f"{len(pairs)}").replace("  |", " |")


# DATASHEET

def write(run_dir, out_dir, config=None, root=None, netlist=None, schematic=None, run_name=None,
          model_notes=None, bode=True, work=None):
    """Write NAME.md and its plots into out_dir from a finished signoff run; return the path of the .md."""
    root = Path(root or ROOT)
    config = Path(config) if config else root / CONFIG
    schematic = Path(schematic) if schematic else root / SCHEMATIC
    netlist = Path(netlist) if netlist else schematic
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    if not run_dir.is_dir():
        raise DatasheetError(f"run folder {run_dir} is missing")
    spec_dir = run_dir / "spec"

    rows, corner_entries, benches = read_config(config, root)
    table = read_table(spec_dir / "table.md")
    values = read_values(spec_dir / "values.csv")
    label = run_label(run_dir, run_name)
    port_names = ports(schematic)
    verdicts = judge(rows, values, table)
    by_name = {verdict.row.name: verdict for verdict in verdicts}
    notes = Path(model_notes).read_text().strip() if model_notes else MODEL_PLACEHOLDER
    out_dir.mkdir(parents=True, exist_ok=True)

    text = [f"<!-- generated by {GENERATOR} from the sign-off run {label}. Regenerate it rather than editing it. -->",
            f"# {CELL} datasheet", ""]
    missed = [v.row.name for v in verdicts if v.status == "missed" and not v.row.stretch]
    missed_stretch = [v.row.name for v in verdicts if v.status == "missed" and v.row.stretch]
    not_run = [v.row.name for v in verdicts if v.status == "not run"]
    netlists = sorted({value.netlist for value in values})
    text += [f"We generate this sheet with `{GENERATOR}` from the sign-off run {label}, whose values come from "
             f"the {' and '.join(netlists)} netlist.",
             ""]
    summary = [f"{len(verdicts) - len(not_run)} of {len(verdicts)} rows are in this run."]
    summary.append(f"{_rows(missed)} {_verb(missed, 'misses its limit', 'miss their limits')}." if missed
                   else "Every locked and project row in the run meets its limit.")
    if missed_stretch:
        summary.append(f"The stretch {_rows(missed_stretch).lower()} {_verb(missed_stretch, 'is', 'are')} missed, "
                       f"and a stretch row gates nothing.")
    if not_run:
        summary.append(f"{_rows(not_run)} {_verb(not_run, 'has', 'have')} no value in this run.")
    text += [" ".join(summary), ""]

    # ports
    text += ["## Ports", "", "| Port | Direction | Role |", "|---|---|---|"]
    text += [f"| {name} | {PORTS[name][0]} | {PORTS[name][1]} |" for name in port_names]
    text += ["", f"The order is that of the `.subckt {CELL}` line of {_path_text(schematic, root, run_dir)}.", ""]

    # conditions
    corners = kit_corners(corner_entries)
    supplies = sorted({corner.vdd for corner in corners.values()})
    temps = sorted({corner.temp for corner in corners.values()})
    loads = bench_conditions(benches)
    samples = sorted({row.samples for row in rows if row.samples})
    text += ["## Conditions", "",
             f"VDDA ranges from {supplies[0]:g} to {supplies[-1]:g} V and the temperature from {temps[0]:g} to "
             f"{temps[-1]:g} C over the locked corners. " + loads + " " +
             (f"Rows with samples are judged on {', '.join(str(s) for s in samples)} fixed-seed mismatch samples "
              f"at every corner that they list, and the others once per corner without mismatch."
              if samples else "No row is judged on mismatch samples."),
             "", "| Corner | Process | VDDA (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    text += [f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} | {c.cap} |" for c in corners.values()]
    text.append("")

    # specification
    groups = (("Locked rows", [v for v in verdicts if v.row.locked and not v.row.stretch]),
              ("Stretch rows", [v for v in verdicts if v.row.stretch]),
              ("Project rows", [v for v in verdicts if not v.row.locked and not v.row.stretch]))
    text += ["## Specification", "",
             "Each row gives its worst value over every corner and sample of the run, where it lies, and its "
             "margin to the limit. The margin is in the unit for dB and degrees and relative to the limit "
             "otherwise. The locked rows come from the included limits, the project rows from the "
             "configuration, and the reason for each limit is in the `about` of its row there.", ""]
    for title, group in groups:
        if group:
            text += [f"### {title}", "", *spec_table(group), ""]
    if any(row.figure.startswith("swing.") for row in rows):
        text += [SWING_NOTE, ""]

    # figures without a limit
    judged = {row.figure: row.name for row in rows}
    limited = {row.name for row in rows}
    lines, covered = [], []
    for figure, words, unit in UNLIMITED:
        if figure in judged:
            words = words.split(" (")[0]
            words = words if words[:2].isupper() else words[0].lower() + words[1:]
            covered.append(f"{words} (`{judged[figure]}`)")
            continue
        pairs = log_figures(spec_dir, figure, corners)
        if pairs:
            lines.append(f"| {words} | {_spread(pairs, unit)} |")
        else:
            lines.append(f"| {words} | not in this run | | | | 0 |")
    extra = sorted({value.row for value in values} - limited)
    for name in extra:
        found = [value for value in values if value.row == name]
        lines.append(f"| `{name}` | {_spread([(v.where, v.value) for v in found], found[0].unit)} |")
    text += ["## Figures without a limit", "",
             "The benches of the same run print these figures at every corner and sample that they ran, "
             "and no row judges them.", "",
             "| Figure | Least | Where | Greatest | Where | Values |", "|---|---|---|---|---|---|", *lines, ""]
    if covered:
        text += [f"A row of the specification judges {_join(covered)}.", ""]

    # histograms
    panels = []
    for name in HISTOGRAMS:
        verdict = by_name.get(name)
        if verdict is None or verdict.worst is None:
            continue
        corner = corner_of(verdict.worst.where, corners)
        numbers = [value.value for value in values
                   if value.row == name and corner_of(value.where, corners) == corner and " sample " in
                   f" {value.where} "]
        if corner and numbers:
            panels.append((name, f"{name} at {corner} ({verdict.row.limit_text()})", verdict.row.unit, numbers))
    text += ["## Mismatch samples", ""]
    if panels:
        picture = f"{NAME}_samples.png"
        histogram_plot([panel[1:] for panel in panels], f"{CELL}, sign-off run {label}", out_dir / picture)
        counts = sorted({len(panel[3]) for panel in panels})
        text += [f"The {' or '.join(str(count) for count in counts)} mismatch samples of "
                 f"{_join([f'`{panel[0]}`' for panel in panels])}, each at the corner where its "
                 f"worst sample lies.", "", f"![mismatch samples]({picture})", ""]
    missing = [name for name in HISTOGRAMS if name not in {panel[0] for panel in panels}]
    if missing:
        text += [f"{_rows(missing)} {_verb(missing, 'has', 'have')} no mismatch samples in this run.", ""]

    # loops
    text += ["## Loop gain", ""]
    if bode:
        text += loop_section(verdicts, corners, benches, netlist, out_dir, root, run_dir, work)
    else:
        text += ["The Bode plots were not made in this generation (--no-bode).", ""]

    # model
    text += ["## What the Verilog-A model leaves out", "", notes, ""]

    target = out_dir / f"{NAME}.md"
    target.write_text("\n".join(text) + "\n")
    return target


def _rows(names):
    return ("Row " if len(names) == 1 else "Rows ") + _join([f"`{name}`" for name in names])


def _verb(names, one, many):
    return one if len(names) == 1 else many


def _join(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def kit_corners(entries):
    corners = {}
    for name, entry in entries.items():
        try:
            corners[name] = kit.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                       entry.get("res", "nom"), entry.get("cap", "nom"), entry.get("params", {}))
        except KeyError as missing:
            raise DatasheetError(f"corner {name} lacks {missing}") from None
    return corners


def bench_conditions(benches):
    """The load and VCM that the bench decks set, in words."""
    loads, references, read = set(), set(), 0
    for path in benches.values():
        if path is None or not path.is_file():
            continue
        read += 1
        for line in path.read_text().splitlines():
            if line.lower().startswith(".param"):
                loads.update(re.findall(r"\bcload=(\S+)", line))
            words = line.lower().split()
            if len(words) == 4 and words[0] == "vcm" and words[1:3] == ["vcm", "0"]:
                references.add(words[3])
    if not read:
        raise DatasheetError("the configuration lists no bench deck that could be read")
    load = _join(sorted(re.sub(r"^(\d+(?:\.\d+)?)p$", r"\1 pF", value) for value in loads)) if loads else "nothing"
    reference = _join(sorted(f"{value} V" for value in references)) if references else "no fixed value"
    return (f"The bench decks load each output with {load} (cload) to ground and hold VCM at "
            f"{reference}.")


def loop_section(verdicts, corners, benches, netlist, out_dir, root, run_dir, work):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"netlist {netlist} for the Bode plots is missing")
    text = [f"The loop gains are simulated without mismatch on the {_netlist_kind(netlist)} netlist "
            f"{_path_text(netlist, root, run_dir)}, with the kit's models of each corner and signoff's ngspice "
            f"settings (ngbehavior=hsa). We show tt and the corners where the worst sample of a UGF or "
            f"phase margin row lies.", "",
            "| Loop | Corner | DC gain (dB) | UGF (MHz) | Phase margin (deg) |", "|---|---|---|---|---|"]
    if "tt" not in corners:
        raise DatasheetError("the configuration has no corner tt")
    pictures = []
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        for bench, title in LOOPS:
            if benches.get(bench) is None:
                raise DatasheetError(f"the configuration lists no bench {bench}")
            chosen = {"tt": "tt"}
            for verdict in verdicts:
                figure = verdict.row.figure
                if verdict.worst is None or figure not in [f"{bench}.{name}" for name in LOOP_FIGURES]:
                    continue
                corner = corner_of(verdict.worst.where, corners)
                if corner and corner not in chosen:
                    chosen[corner] = f"{corner}, worst {verdict.row.name}"
            curves = []
            for corner, label in chosen.items():
                result = run_loop(benches[bench], corners[corner], netlist, Path(scratch) / f"{bench}_{corner}")
                curves.append((label, result))
                figures = result[3]
                text.append(f"| {title.lower()} | {label} | {figures['dc_gain_db']:.4g} | {figures['ugf_mhz']:.4g} | "
                            f"{figures['pm_deg']:.4g} |")
            picture = f"{NAME}_{bench}.png"
            bode_plot(curves, f"{title} of {CELL}, {_netlist_kind(netlist)} netlist", out_dir / picture)
            pictures.append((title, picture))
    text.append("")
    for title, picture in pictures:
        text += [f"![{title.lower()}]({picture})", ""]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keigm.views.datasheet",
                                     description=f"write views/{NAME}.md from a signoff run")
    parser.add_argument("run_dir", help="the run folder, such as build/signoff/gmc_cell")
    parser.add_argument("--out", default=str(ROOT / "views"))
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--root", default=str(ROOT), help="project folder that includes and bench decks start in")
    parser.add_argument("--schematic", help=f"netlist whose .subckt line gives the ports (default {SCHEMATIC})")
    parser.add_argument("--netlist", help=f"netlist of the Bode plots (default {SCHEMATIC})")
    parser.add_argument("--run-name", help="words naming the run, such as the commit it was made from")
    parser.add_argument("--model-notes", help="text of the section on what the Verilog-A model leaves out")
    parser.add_argument("--no-bode", action="store_true", help="skip the loop simulations")
    arguments = parser.parse_args(argv)
    try:
        target = write(arguments.run_dir, arguments.out, config=arguments.config, root=arguments.root,
                       netlist=arguments.netlist, schematic=arguments.schematic, run_name=arguments.run_name,
                       model_notes=arguments.model_notes, bode=not arguments.no_bode)
    except (DatasheetError, kit.KitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
