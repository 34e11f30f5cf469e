import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cm_step.sp"
NAME = "cm_step"
FIGURES = ("settle_us", "tail_pp_uv")
# The psrr bench gives its transient 4 us before the record that its FFT reads, so a common mode
# that still rings after that spoils the comparison of the two methods.
LIMIT_US = 4.0
TIMEOUT_S = 300


class SettlingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settling:
    value: float  # the longest settling time over the corners, us
    corner: str
    limit: float
    hit: bool
    distance: float  # past the limit, relative to it; zero or less when held


def bench_circuit(bench_text, vdd, load_pf):
    """The bench with the corner's supply and the load in its .param line."""
    lines, found = [], set()
    for line in bench_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in (("vdd", f"{vdd:g}"), ("cload", f"{load_pf:g}p")):
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = {"vdd", "cload"} - found
    if missing:
        raise SettlingError(f"the bench sets no {' or '.join(sorted(missing))} in a .param line")
    return "\n".join(lines) + "\n"


def deck(netlist_text, corner, load_pf=1.0, bench=BENCH):
    """The cm_step bench at a corner without mismatch, with the cell's netlist."""
    bench = Path(bench)
    if not bench.is_file():
        raise SettlingError(f"bench {bench} is missing")
    title, rest = bench.read_text().split("\n", 1)
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", netlist_text,
                      bench_circuit(rest, corner.vdd, load_pf)])


def run(sizes, corner, folder, load_pf=1.0, bench=BENCH, seed=spice.SEED, timeout=TIMEOUT_S):
    """{settle_us, tail_pp_uv} of the sizes (a table or a sizes file) at one corner, from one batch
    ngspice run in folder."""
    folder = Path(folder)
    try:
        if isinstance(sizes, (str, Path)):
            sizes = netlist.read_sizes(sizes)
        text = deck(netlist.render(sizes), corner, load_pf, bench)
    except (netlist.SizesError, kit.KitError, KeyError, TypeError, ValueError) as error:
        raise SettlingError(f"the sizes cannot be rendered: {error!r}") from None
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, seed)
    path = folder / f"{NAME}.sp"
    path.write_text(text)
    # HOME points at the run folder so that no user .spiceinit is read
    environment = {**os.environ, "HOME": str(folder.resolve())}
    try:
        done = subprocess.run([spice.ngspice(), "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SettlingError(f"{path}: ngspice ran past {timeout:g} s") from None
    except spice.SpiceError as error:
        raise SettlingError(str(error)) from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    try:
        spice.check(path, done.stderr + "\n" + done.stdout, done.returncode)
        found = spice.Run(path, done.stdout, done.stderr).figures(FIGURES)
    except spice.SpiceError as error:
        raise SettlingError(str(error)) from None
    return {name: found[name] for name in FIGURES}


def judge(figures, corners, limit_us=LIMIT_US):
    """The longest settling time over the corners against the limit.

    figures holds {corner: {"cm_step.settle_us": value, ...}}, as the sizer keeps a trial's
    figures. Every corner asked for must be there with a finite, non-negative time.
    """
    if not corners:
        raise SettlingError("no corners to judge")
    if not (isinstance(limit_us, (int, float)) and math.isfinite(limit_us) and limit_us > 0):
        raise SettlingError(f"the limit {limit_us!r} is not a positive time")
    key = f"{NAME}.settle_us"
    values = {}
    for corner in corners:
        try:
            value = figures[corner][key]
        except (KeyError, TypeError):
            raise SettlingError(f"no {key} at {corner}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SettlingError(f"{key} at {corner} is not a time: {value!r}")
        values[corner] = float(value)
    corner = max(values, key=values.get)  # the first on a tie
    worst = values[corner]
    return Settling(value=worst, corner=corner, limit=limit_us, hit=worst <= limit_us,
                    distance=(worst - limit_us) / limit_us)


def check(sizes, corners, folder, load_pf=1.0, limit_us=LIMIT_US, bench=BENCH, seed=spice.SEED):
    """Run the bench at each corner in its own folder and judge; corners maps names to kit corners."""
    figures = {}
    for name, corner in corners.items():
        found = run(sizes, corner, Path(folder) / name, load_pf, bench, seed)
        figures[name] = {f"{NAME}.{figure}": value for figure, value in found.items()}
    return judge(figures, list(corners), limit_us), figures
