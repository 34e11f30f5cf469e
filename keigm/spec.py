import math
import numbers
import statistics
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
SIZING_CORNERS = ("tt", "ss_cold", "ff_hot")
TOP_KEYS = {"cell": str, "topology": str, "cmfb": str, "limits": str, "load_pf": float, "vdd": float,
            "corners": list, "row": list, "precheck": dict}
ROW_KEYS = {"name": str, "margin": float, "min": float, "max": float}
PRECHECK_KEYS = {"headroom_v": float, "current_sigma_pct": float, "offset_sigma_mv": float, "area_um2": float,
                 "cm_sigma_mv": float}
OPTIONAL_PRECHECK_KEYS = {"cmfb_pm_deg": float, "cmfb_gm_db": float}
STATISTICS = ("worst", "sigma")
KINDS = {str: "a string", float: "a number", int: "a whole number", bool: "true or false", list: "a list",
         dict: "a table"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bench: str
    deck: Path
    sense: str  # min or max
    limit: float
    margin: float
    target: float
    unit: str
    samples: int
    statistic: str  # worst or sigma
    corners: tuple
    stretch: bool
    project: bool = False  # a row of the project's signoff configuration, not of the lock


@dataclass(frozen=True)
class Spec:
    path: Path
    cell: str
    topology: str
    cmfb: str
    limits: Path
    load_pf: float
    vdd: float
    corners: tuple
    rows: tuple
    precheck: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path} lists no row '{name}'")


@dataclass(frozen=True)
class Verdict:
    row: Row
    value: float
    corner: str
    sample: int | None  # None for a sigma
    count: int  # samples at that corner
    margin: float
    hit: bool
    on_target: bool
    note: str = ""  # why there is no value, for a row that could not be measured


# READING

def _is(value, kind):
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def _take(table, key, kind, where, default=None):
    if key not in table:
        if default is None:
            raise SpecError(f"{where} lacks '{key}'")
        return default
    value = table[key]
    if not _is(value, kind):
        raise SpecError(f"{where}: '{key}' must be {KINDS[kind]}, not {value!r}")
    return float(value) if kind is float else value


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'; the keys are {', '.join(keys)}")


def _read(path):
    if not path.is_file():
        raise SpecError(f"sizing specification {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"sizing specification {path} is not valid TOML: {error}") from None


def _lock(limits, path):
    try:
        corners = kit.corners(limits)
    except kit.KitError as error:
        raise SpecError(f"{path}: {error}") from None
    rows = {}
    for index, entry in enumerate(tomllib.loads(limits.read_text()).get("spec", []), 1):
        rows[_take(entry, "name", str, f"{limits}, [[spec]] {index}")] = entry
    return corners, rows


def _locked_row(entry, limits, corners):
    """The locked side of a row: figure, sense, limit, samples, statistic and corners."""
    where = f"{limits}, [[spec]] {entry['name']}"
    figure = _take(entry, "figure", str, where)
    bench, dot, name = figure.partition(".")
    if not (bench and dot and name):
        raise SpecError(f"{where}: figure '{figure}' is not BENCH.FIGURE")

    senses = [sense for sense in ("min", "max") if sense in entry]
    if len(senses) != 1:
        raise SpecError(f"{where}: the sizer needs exactly one of min and max, not {senses or 'none'}")
    sense = senses[0]

    statistic = _take(entry, "statistic", str, where, "worst")
    if statistic not in STATISTICS:
        raise SpecError(f"{where}: statistic '{statistic}' is not one the sizer judges ({', '.join(STATISTICS)})")
    if statistic == "sigma" and sense != "max":
        raise SpecError(f"{where}: a sigma row must have a max")

    names = _take(entry, "corners", list, where, list(corners))
    for corner in names:
        if corner not in corners:
            raise SpecError(f"{where}: corner '{corner}' is not a locked corner")

    samples = _take(entry, "samples", int, where, 1)
    if samples < 1:
        raise SpecError(f"{where}: samples must be at least 1, not {samples}")
    return dict(figure=figure, bench=bench, sense=sense, limit=_take(entry, sense, float, where),
                unit=_take(entry, "unit", str, where, ""), samples=samples, statistic=statistic,
                corners=tuple(names), stretch=_take(entry, "stretch", bool, where, False))


def _project_entries(config, locked):
    """The [[spec]] rows of the project's signoff configuration by name; none when it does not exist."""
    if not config.is_file():
        return {}
    try:
        entries = tomllib.loads(config.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{config} is not valid TOML: {error}") from None
    found = {}
    for index, entry in enumerate(entries, 1):
        name = _take(entry, "name", str, f"{config}, [[spec]] {index}")
        if name in locked:
            raise SpecError(f"{config}, [[spec]] {name}: the lock holds a row of that name")
        found[name] = entry
    return found


def _row(entry, index, path, root, limits, corners, locked, project=None, config=None):
    where = f"{path}, row {index}"
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table")
    name = _take(entry, "name", str, where)
    where = f"{where} ({name})"
    _known(entry, ROW_KEYS, where)
    project = project or {}
    if name in locked:
        lock = _locked_row(locked[name], limits, corners)
    elif name in project:
        lock = _locked_row(project[name], config, corners)
    else:
        raise SpecError(f"{where}: {limits} has no [[spec]] row '{name}', and the project's configuration "
                        f"{config} has none either")

    margin = _take(entry, "margin", float, where)
    if margin < 0:
        raise SpecError(f"{where}: margin must not be negative, not {margin:g}")

    # restated limits
    limit, sense = lock["limit"], lock["sense"]
    for key in ("min", "max"):
        if key not in entry:
            continue
        value = _take(entry, key, float, where)
        if key != sense:
            raise SpecError(f"{where}: restates {key}, but the lock gives {sense} = {limit:g}")
        if (value < limit) if sense == "min" else (value > limit):
            raise SpecError(f"{where}: {key} = {value:g} eases the locked {key} = {limit:g}")

    deck = root / "benches" / f"{lock['bench']}.sp"
    if not deck.is_file():
        raise SpecError(f"{where}: figure {lock['figure']} needs the bench benches/{lock['bench']}.sp, "
                        "which does not exist")
    target = limit + margin if sense == "min" else limit - margin
    if sense == "max" and limit > 0 and target <= 0:
        raise SpecError(f"{where}: margin {margin:g} leaves a target of {target:g}, which only a negative figure meets")
    return Row(name=name, deck=deck, margin=margin, target=target, project=name in project, **lock)


def load(path, root=None):
    path = Path(path)
    root = ROOT if root is None else Path(root)
    data = _read(path)
    _known(data, TOP_KEYS, str(path))
    values = {key: _take(data, key, kind, str(path)) for key, kind in TOP_KEYS.items()}

    limits = root / values["limits"]
    corners, locked = _lock(limits, path)

    # sizing corners
    names = values["corners"]
    for name in names:
        if not isinstance(name, str) or name not in corners:
            raise SpecError(f"{path}: corner {name!r} is not a locked corner of {limits} ({', '.join(corners)})")
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: corners name a corner twice: {', '.join(names)}")
    for name in SIZING_CORNERS:
        if name not in names:
            raise SpecError(f"{path}: corners lack '{name}'; every trial runs {', '.join(SIZING_CORNERS)}")

    # supply and load
    typical = corners["tt"].vdd
    if not math.isclose(values["vdd"], typical, rel_tol=0, abs_tol=1e-9):
        raise SpecError(f"{path}: vdd = {values['vdd']:g} V, but the lock's tt corner has {typical:g} V")
    if values["load_pf"] <= 0:
        raise SpecError(f"{path}: load_pf must be positive, not {values['load_pf']:g}")

    # prechecks
    where = f"{path}, [precheck]"
    _known(values["precheck"], {**PRECHECK_KEYS, **OPTIONAL_PRECHECK_KEYS}, where)
    precheck = {key: _take(values["precheck"], key, kind, where) for key, kind in PRECHECK_KEYS.items()}
    precheck.update({key: _take(values["precheck"], key, kind, where) for key, kind in OPTIONAL_PRECHECK_KEYS.items()
                     if key in values["precheck"]})
    for key, value in precheck.items():
        if value <= 0:
            raise SpecError(f"{where}: {key} must be positive, not {value:g}")

    # rows, of the lock or of the project's signoff configuration
    config = root / "signoff" / f"{values['cell']}.toml"
    project = _project_entries(config, locked)
    if not values["row"]:
        raise SpecError(f"{path} lists no [[row]]")
    rows = []
    for index, entry in enumerate(values["row"], 1):
        row = _row(entry, index, path, root, limits, corners, locked, project, config)
        if any(row.name == other.name for other in rows):
            raise SpecError(f"{path}, row {index}: row '{row.name}' is listed twice")
        rows.append(row)

    return Spec(path=path, cell=values["cell"], topology=values["topology"], cmfb=values["cmfb"],
                limits=limits, load_pf=values["load_pf"], vdd=values["vdd"], corners=tuple(names),
                rows=tuple(rows), precheck=precheck)


def project_rows(spec_data, config, root=None):
    """The [[spec]] rows of the project's signoff configuration, the design's own margins over the lock, as
    Rows with the spec's margin where it lists the row; each is judged like a locked row."""
    root = ROOT if root is None else Path(root)
    config = Path(config)
    if not config.is_file():
        raise SpecError(f"signoff configuration {config} is missing")
    corners, locked = _lock(spec_data.limits, spec_data.path)
    margins = {row.name: row.margin for row in spec_data.rows}
    rows = []
    for name, entry in _project_entries(config, locked).items():
        lock = _locked_row(entry, config, corners)
        margin = margins.get(name, 0.0)
        target = lock["limit"] + margin if lock["sense"] == "min" else lock["limit"] - margin
        rows.append(Row(name=name, deck=root / "benches" / f"{lock['bench']}.sp", margin=margin, target=target,
                        project=True, **lock))
    return rows


def locked_rows(spec_data, root=None, every=False):
    """Every sampled row of the lock as a Row, with the spec's margin where the spec lists it;
    with every, the rows without samples too.

    A row whose bench has no deck yet comes back too; the caller says it was not run.
    """
    root = ROOT if root is None else Path(root)
    corners, locked = _lock(spec_data.limits, spec_data.path)
    margins = {row.name: row.margin for row in spec_data.rows}
    rows = []
    for name, entry in locked.items():
        if not every and _take(entry, "samples", int, f"{spec_data.limits}, [[spec]] {name}", 1) < 2:
            continue
        lock = _locked_row(entry, spec_data.limits, corners)
        margin = margins.get(name, 0.0)
        target = lock["limit"] + margin if lock["sense"] == "min" else lock["limit"] - margin
        rows.append(Row(name=name, deck=root / "benches" / f"{lock['bench']}.sp", margin=margin, target=target,
                        **lock))
    return rows


# JUDGEMENT

def _samples(row, corner, samples):
    where = f"row {row.name} at {corner}"
    if corner not in row.corners:
        raise SpecError(f"row {row.name}: corner {corner!r} is not among its locked corners ({', '.join(row.corners)})")
    if isinstance(samples, (str, bytes)):
        raise SpecError(f"{where}: samples must be a list of numbers, not {samples!r}")
    try:
        samples = list(samples)
    except TypeError:
        raise SpecError(f"{where}: samples must be a list of numbers, not {samples!r}") from None
    if not samples:
        raise SpecError(f"{where}: no sample")
    for index, value in enumerate(samples):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise SpecError(f"{where}, sample {index}: {value!r} is not a finite number")
    if row.statistic == "sigma" and len(samples) < 2:
        raise SpecError(f"{where}: a sigma needs at least 2 samples, not {len(samples)}")
    return [float(value) for value in samples]


def judge(row, values):
    if not isinstance(values, Mapping) or not values:
        raise SpecError(f"row {row.name}: no values to judge")
    sense = "max" if row.statistic == "sigma" else row.sense
    pick = min if sense == "min" else max

    # worst of each corner, the first sample on a tie
    worsts = []
    for corner, samples in values.items():
        samples = _samples(row, corner, samples)
        if row.statistic == "sigma":
            worsts.append((statistics.stdev(samples), corner, None, len(samples)))
        else:
            index = pick(range(len(samples)), key=samples.__getitem__)
            worsts.append((samples[index], corner, index, len(samples)))

    # worst corner, the first on a tie
    value, corner, sample, count = pick(worsts, key=lambda worst: worst[0])
    if sense == "min":
        margin, hit, on_target = value - row.limit, value >= row.limit, value >= row.target
    else:
        margin, hit, on_target = row.limit - value, value <= row.limit, value <= row.target
    return Verdict(row=row, value=value, corner=corner, sample=sample, count=count, margin=margin,
                   hit=hit, on_target=on_target)


def format_verdict(verdict):
    row = verdict.row
    if row.statistic == "sigma":
        where = f"worst {verdict.corner} sigma of {verdict.count}"
    elif verdict.count > 1:
        # samples are numbered from 1 in print, as signoff numbers them
        where = f"worst {verdict.corner} sample {verdict.sample + 1}"
    else:
        where = f"at {verdict.corner}"
    value = f"{verdict.value:.2f} {row.unit}".rstrip()
    word = "hit" if verdict.hit else "MISSED"
    return f"{row.name}  {value}  {word}  {where}  margin {verdict.margin:+.2f} (target {row.margin:+g})"
