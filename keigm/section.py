"""One delay-line section: its netlist with the cell and the DC path, its benches and its hand model."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist, spice
from .checks import psrr_fft

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "delay_line" / "section.toml"
CELL_SIZES = ROOT / "design" / "gmc_cell" / "sizes.toml"
DC_PATH_SIZES = ROOT / "design" / "delay_line" / "dc_path.toml"
LIMITS = ROOT / "signoff" / "delay_line.limits.toml"
AC_BENCH = ROOT / "benches" / "section_ac.sp"
THD_BENCH = ROOT / "benches" / "section_thd.sp"
VCM = 0.5
LAST_LOAD = 1e-12  # F per output on the last section
AC_FIGURES = ("gain_100k_db", "delay_100k_ns", "bw_hz", "hp_hz", "out_cm_mv", "gate_cm_mv", "vod_mv")
AC_POINTS = 1101  # 0.01 Hz to 1 GHz at 100 points a decade
HARMONICS = range(2, 17)
THD_WAVEFORM = "section_thd.txt"


class SectionError(ValueError):
    pass


# NETLIST

def render(sizes=SIZES, cell_sizes=CELL_SIZES, dc_path_sizes=DC_PATH_SIZES):
    """The section's sizes and the netlist of the section, the cell and the DC path together."""
    data = netlist.read_sizes(sizes)
    if data["topology"] != "section":
        raise SectionError(f"{sizes} is of topology {data['topology']}, not section")
    parts = []
    for path, topology in ((cell_sizes, "folded-cascode"), (dc_path_sizes, "dc-path")):
        part = netlist.read_sizes(path)
        if part["topology"] != topology:
            raise SectionError(f"{path} is of topology {part['topology']}, not {topology}")
        parts.append(netlist.render(part))
    return data, "\n".join([*parts, netlist.render(data)])


def corners():
    return kit.corners(LIMITS)


def deck(netlist_text, corner, bench, vcm=VCM, params=None):
    """A section bench at a corner without mismatch; params are further .param values of the bench."""
    title, rest = Path(bench).read_text().split("\n", 1)
    values = {"vdd": corner.vdd, "vcm": vcm, **(params or {})}
    lines = [f".param {name}={value:.12g}" for name, value in values.items()]
    lines += [f".csparam {name}={value:.12g}" for name, value in (params or {}).items()]
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", *lines, netlist_text, rest])


# AC

def ac_figures(log, source="section_ac"):
    """The .ac bench's figures; a missing, garbled or implausible figure fails."""
    try:
        found = spice.Run(Path(source), log).figures([*AC_FIGURES, "points"])
    except spice.SpiceError as error:
        raise SectionError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise SectionError(f"{source}: {name} = {value} is not a number")
    if found["points"] != AC_POINTS:
        raise SectionError(f"{source}: the sweep holds {found['points']:g} points, not {AC_POINTS}")
    if not 0 < found["hp_hz"] < 100e3 < found["bw_hz"]:
        raise SectionError(f"{source}: high-pass corner {found['hp_hz']:g} Hz and -3 dB frequency {found['bw_hz']:g} Hz "
                           "do not bracket 100 kHz")
    return {name: found[name] for name in AC_FIGURES}


def ac(corner, folder, netlist_text, vcm=VCM):
    run = spice.run(deck(netlist_text, corner, AC_BENCH, vcm), folder, "section_ac.sp")
    return ac_figures(run.log, f"section_ac at {corner.name}")


# HAND MODEL

@dataclass(frozen=True)
class Cell:
    gm: float  # S, each output's current per volt on its own gate
    c_dev: float  # F per output, the CMFB compensation and the sense gates included
    c_gate: float  # F from each gate to the virtual ground of the pair, twice the model's cin
    fp2: float  # Hz, the transconductance's non-dominant pole


def cell_from_params(card):
    """The cell's figures from one corner of the Verilog-A model's parameters (views/gmc_cell_params.spice)."""
    missing = [name for name in ("gm", "cout", "cin", "fp2") if name not in card]
    if missing:
        raise SectionError(f"the cell's parameters lack {', '.join(missing)}")
    values = {name: card[name] for name in ("gm", "cout", "cin", "fp2")}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SectionError(f"the cell's parameter {name} must be a positive number, not {value!r}")
    return Cell(values["gm"], values["cout"], 2 * values["cin"], values["fp2"])


def hand(cell, c_in, c_f, r_dc, c_last=LAST_LOAD):
    """The section's hand figures, loaded by a next section with c_last per output on its outputs.

    beta, the load and tau are the architecture's, with the next section's gate held by its loop, so that
    its C_in loads the output whole below its pole. The gain, the delay at 100 kHz and the -3 dB frequency
    come from the nodal equations of the two sections' half circuits, with the cell's transconductance and
    its non-dominant pole and R_dc across each C_f. The delay is then tau, plus C_f/gm from the
    right-half-plane zero of C_f's feedforward current, plus f_hp / (2 pi f^2) from the high-pass corner.
    """
    for name, value in (("c_in", c_in), ("c_f", c_f), ("r_dc", r_dc), ("c_last", c_last)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SectionError(f"{name} must be a positive number, not {value!r}")
    c_total = c_in + c_f + cell.c_gate
    beta = c_f / c_total
    load = cell.c_dev + c_f * (c_in + cell.c_gate) / c_total + c_in
    load_high = cell.c_dev + c_f * (c_in + cell.c_gate) / c_total + c_in * (c_f + cell.c_gate) / c_total
    tau = load / (beta * cell.gm)
    response = _nodal(cell, c_in, c_f, r_dc, c_last)
    reference = abs(response(100e3))
    low, high = 0.995 * 100e3, 1.005 * 100e3
    delay = -_phase_step(response, low, high) / (2 * math.pi * (high - low))
    return {
        "beta": beta, "load_pf": load * 1e12, "load_high_pf": load_high * 1e12, "tau_ns": tau * 1e9,
        "pole_hz": 1 / (2 * math.pi * tau), "zero_hz": cell.gm / (2 * math.pi * c_f),
        "delay_100k_ns": delay * 1e9, "bw_hz": _corner(response, reference),
        "hp_hz": 1 / (2 * math.pi * r_dc * c_f), "gain": c_in / c_f,
        "gain_100k_db": 20 * math.log10(reference),
    }


def _nodal(cell, c_in, c_f, r_dc, c_last):
    """Differential output over input of the first of two sections, half circuit: gate, output, gate, output."""
    c_total = c_in + c_f + cell.c_gate

    def response(frequency):
        s = 2j * math.pi * frequency
        gm = cell.gm / (1 + s / (2 * math.pi * cell.fp2))
        feedback = s * c_f + 1 / r_dc
        others = s * (c_total - c_f)
        matrix = np.array([
            [-others - feedback, -feedback, 0, 0],
            [gm - feedback, -s * (cell.c_dev + c_in) - feedback, s * c_in, 0],
            [0, s * c_in, -others - feedback, -feedback],
            [0, 0, gm - feedback, -s * (cell.c_dev + c_last) - feedback]])
        drive = np.array([-s * c_in, 0, 0, 0])
        return complex(np.linalg.solve(matrix, drive)[1])

    return response


def _phase_step(response, low, high):
    ratio = response(high) / response(low)
    return math.atan2(ratio.imag, ratio.real)


def _corner(response, reference, start=1e5, stop=1e10):
    """The first frequency above start where the response falls 3 dB under reference, by bisection on a log scale."""
    target = reference / math.sqrt(2)
    frequency = start
    while abs(response(frequency)) >= target:
        frequency *= 1.1
        if frequency > stop:
            raise SectionError("the section's response does not fall 3 dB under 10 GHz")
    low, high = frequency / 1.1, frequency
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) >= target else (low, middle)
    return math.sqrt(low * high)


HELD = ("gain_100k_db", "delay_100k_ns", "bw_hz")


def misses(hand_figures, ac_figures, tolerance=0.10):
    """Hand against .ac: the gain at 100 kHz as a ratio, the delay at 100 kHz and the -3 dB frequency."""
    found = []
    for name in HELD:
        if name not in hand_figures or name not in ac_figures:
            raise SectionError(f"no {name} by hand or from .ac")
        hand_value, measured = hand_figures[name], ac_figures[name]
        if name.endswith("_db"):
            hand_value, measured = 10 ** (hand_value / 20), 10 ** (measured / 20)
        if not measured > 0 or not abs(hand_value / measured - 1) <= tolerance:
            found.append(f"{name} {hand_figures[name]:.4g} by hand against {ac_figures[name]:.4g} from .ac")
    return found


# THD

def thd(times, values, frequency, harmonics=HARMONICS):
    """Coherent DFT of a record of whole periods: the fundamental's amplitude and THD over the harmonics.

    The record is refused unless it lies on a uniform grid over a whole number of periods, the last
    point repeating the first in phase, as ngspice's linearize writes it.
    """
    try:
        samples, periods = psrr_fft.whole_periods(times, frequency)
    except psrr_fft.FftError as error:
        raise SectionError(str(error)) from None
    if len(values) != len(times):
        raise SectionError(f"the record holds {len(values)} values on {len(times)} time points")
    if periods * max(harmonics) >= samples / 2:
        raise SectionError(f"{samples} samples over {periods} periods cannot hold harmonic {max(harmonics)}")
    fundamental = abs(psrr_fft.tone(values, samples, periods))
    if not fundamental > 0:
        raise SectionError("the record carries no fundamental")
    levels = {k: abs(psrr_fft.tone(values, samples, k * periods)) / fundamental for k in harmonics}
    total = math.sqrt(sum(level ** 2 for level in levels.values()))
    return {"amplitude": fundamental, "thd_db": 20 * math.log10(total) if total > 0 else -math.inf,
            "hd2_db": 20 * math.log10(max(levels.get(2, 0), 1e-30)),
            "hd3_db": 20 * math.log10(max(levels.get(3, 0), 1e-30)), "periods": periods}


def thd_figures(folder, frequency):
    """The section's THD from the bench's waveform: the differential output, then the output common mode."""
    try:
        times, columns = psrr_fft.read_waveform(Path(folder) / THD_WAVEFORM)
    except psrr_fft.FftError as error:
        raise SectionError(str(error)) from None
    if len(columns) != 2:
        raise SectionError(f"{THD_WAVEFORM} holds {len(columns)} vectors, not v(outp) and v(outn)")
    plus, minus = columns
    result = thd(times, [p - m for p, m in zip(plus, minus)], frequency)
    result["vppd"] = 2 * result.pop("amplitude")
    result["out_cm_mv"] = 1e3 * sum(p + m for p, m in zip(plus, minus)) / (2 * len(plus))
    return result


def thd_run(corner, folder, netlist_text, amplitude, vcm=VCM, frequency=100e3, settle=3, periods=4, points=1000):
    """One section's THD at a corner: differential input amplitude (V peak) at frequency, settle periods and then
    periods in the record, points steps a period."""
    params = {"amp": amplitude, "freq": frequency, "settle": settle, "periods": periods, "points": points}
    spice.run(deck(netlist_text, corner, THD_BENCH, vcm, params), folder, "section_thd.sp")
    return thd_figures(folder, frequency)
