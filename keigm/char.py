import csv
import math
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import tomli_w

from . import kit, spice

FORMAT = 3
VGS_STEP = 0.01
VDS_STEP = 0.05
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75)
L_RATIO = 1.25  # largest step between neighbouring lengths of a range
# Finger widths of a range. The kit's width bins start at 0.42, 0.55 (PMOS), 0.7 (native),
# 1, 3, 4 (native), 5 and 7 um. Above 7 um ID/W and gds/ID stay within 1 %, while below
# it gds/ID of a PMOS at L = 7 um moves by a third (studies/finger_width.txt).
W_GRID = (0.42, 0.7, 1.0, 2.0, 3.0, 5.0, 7.0)
AC_HZ = 1e6
PASSIVES = "passives"
BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
KELVIN = 273.15

# the full grid of each device: every width bin, NMOS lengths up to 8 um and PMOS up to
# the 20 um of the start-up source
DEFAULT_L = {"nfet_01v8_lvt": "0.15:20", "pfet_01v8_lvt": "0.35:20", "nfet_03v3_nvt": "0.6:0.905"}
DEFAULT_W = {"nfet_01v8_lvt": "0.42:30", "pfet_01v8_lvt": "0.42:30", "nfet_03v3_nvt": "0.42:30"}

PLOT_LOCK = threading.Lock()  # pyplot is not thread-safe

# raw quantities per point; the tables derive the rest from them. cgs and cgd are BSIM4's own
# intrinsic parts of cgg, because a split from cgg alone puts the gate-source charge that BSIM
# still gives at Vgs = 0 (a fifth of cgg on a long LVT NMOS) on the body.
STORED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")


class CharError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    polarity: int  # +1 nmos, -1 pmos; tables hold magnitudes
    vgs_start: float


SWEEPS = {
    "nfet_01v8_lvt": Sweep(+1, 0.0),
    "pfet_01v8_lvt": Sweep(-1, 0.0),
    # the native threshold is near 0 V, so weak inversion lies below it
    "nfet_03v3_nvt": Sweep(+1, -0.5),
}


def short_name(name):
    entry = kit.device(name)
    if entry.name not in SWEEPS:
        raise CharError(f"{name} is not a swept device; keigm char knows {', '.join(SWEEPS)}")
    return entry.name


# GRIDS

def _numbers(text, what):
    try:
        return sorted({float(part) for part in text.split(",") if part.strip()})
    except ValueError:
        raise CharError(f"{what} {text}: expected A:B or a list of numbers in um") from None


def _range(text, what):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise CharError(f"{what} {text}: expected A:B or a list of numbers in um") from None
    if not 0 < low < high:
        raise CharError(f"{what} {text}: the range must rise from a positive value")
    return low, high


def _grid(spec, flag, spread):
    """Values from 'A:B', spread over the range, or from a list 'a,b,c'; with the mode."""
    text = str(spec).strip()
    if ":" in text:
        values, mode = spread(*_range(text, flag)), "range"
    else:
        values, mode = _numbers(text, flag), "list"
    if not values:
        raise CharError(f"{flag} {text}: no value given")
    return values, mode


def _geometric(low, high):
    steps = max(1, math.ceil(math.log(high / low) / math.log(L_RATIO) - 1e-9))
    return [round(low * (high / low) ** (k / steps), 4) for k in range(steps + 1)]


def _binned(low, high):
    return sorted({low, high, *(width for width in W_GRID if low < width < high)})


def _in_bins(device, w, l):
    try:
        kit.check_size(device, w, l)
    except kit.KitError as error:
        raise CharError(str(error)) from None


def lengths(spec, device):
    """Lengths from 'A:B' (a geometric grid, ends included) or 'a,b,c'; each inside the kit's bins."""
    device = short_name(device)
    values, mode = _grid(spec, "--L", _geometric)
    for value in values:
        _in_bins(device, W_GRID[-1], value)
    return values, mode


def widths(spec, device):
    """Finger widths from 'A:B' (the bin-aware grid inside it, ends included) or 'a,b,c'."""
    device = short_name(device)
    values, mode = _grid(spec, "--W", _binned)
    for value in values:
        _in_bins(device, value, kit.device(device).l_min)
    return values, mode


def sizes_in_netlist(path, device):
    """The lengths and finger widths that a rendered netlist gives this device, as --L and --W lists."""
    from .netlist import devices
    device = short_name(device)
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing; run make netlist first")
    found = [params for _, _, model, params in devices(path.read_text()) if model == kit.PREFIX + device]
    if not found:
        raise CharError(f"{path} has no {device}")
    return (",".join(f"{value:g}" for value in sorted({params["l"] for params in found})),
            ",".join(f"{value:g}" for value in sorted({params["w"] for params in found})))


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def sweep_top(vdd, corner):
    """The sweeps reach the larger of the asked supply and the corner's own."""
    return math.ceil(max(vdd, corner.vdd) / VDS_STEP - 1e-9) * VDS_STEP


# DECK

def instance(k):
    return f"xd{k}"


def device_path(k, device):
    return f"m.{instance(k)}.m{kit.PREFIX}{device}"


def header(title, corner):
    lines = [f"* {title}", *corner.library_lines(), f".temp {corner.temp}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return lines


def deck(device, corner, l_values, w_values, vdd):
    """One session: every (W, L, Vsb) instance on shared gate and drain sources swept in Vgs and Vds."""
    device = short_name(device)
    sweep = SWEEPS[device]
    top = sweep_top(vdd, corner)
    sign = sweep.polarity
    lines = header(f"keigm char: {device} at {corner.name}", corner)
    lines += [f"vg g 0 dc 0 ac {sign}", "vd d 0 dc 0"]
    lines += [f"vb{ib} b{ib} 0 dc {-sign * vsb:g}" for ib, vsb in enumerate(VSB)]
    saves = []
    k = 0
    for w_value in w_values:
        for l_value in l_values:
            for ib in range(len(VSB)):
                lines.append(f"vi{k} g g{k} dc 0")
                lines.append(f"{instance(k)} d g{k} 0 b{ib} {kit.PREFIX}{device} w={w_value:g} l={l_value:g}")
                saves += [f"@{device_path(k, device)}[{quantity}]" for quantity in STORED]
                k += 1
    vgs = axis(sweep.vgs_start, top, VGS_STEP)
    vds = axis(VDS_STEP, top, VDS_STEP)
    middle = round(top / 2, 3)
    lines += [
        ".control",
        # several short save lines, since a very long control line is cut
        *["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)],
        f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * VGS_STEP:g} "
        f"vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * VDS_STEP:g}",
        "write sweep.raw",
        # BSIM4 reports cgg without the overlap and fringe terms, so the total gate
        # capacitance is read once per instance from the AC gate current and the
        # difference is added at every bias (it moves by under 0.1 fF/um with bias).
        f"alter vg dc = {sign * middle:g}",
        f"alter vd dc = {sign * middle:g}",
        "save all",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        *[f"let ac{j} = abs(imag(i(vi{j})))/(2*pi*{AC_HZ:g})" for j in range(k)],
        "op",
        *[f"let c{j} = @{device_path(j, device)}[cgg]" for j in range(k)],
        *[f"echo cov {j} $&c{j} $&ac1.ac{j}" for j in range(k)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vgs, vds


# PHYSICAL BOUND

def thermal_voltage(temp):
    """kT/q in volts at a temperature in Celsius."""
    try:
        kelvin = float(temp) + KELVIN
    except (TypeError, ValueError):
        raise CharError(f"temperature '{temp}' is not a number") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise CharError(f"temperature {temp} C is not above absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def over_bound(current, gm, temp):
    """Points whose gm/ID passes 1/UT at the temperature, which no MOSFET reaches."""
    # the same clamp of ID as the lookup's gm/ID
    gm_id = np.asarray(gm, dtype=float) / np.maximum(np.asarray(current, dtype=float), 1e-30)
    return gm_id > 1 / thermal_voltage(temp)


def bound_line(data):
    marked = np.asarray(data["nonphysical"])
    temp = float(data["temp"])
    return (f"{data['device']} {data['corner']}: {int(marked.sum())} of {marked.size} points over 1/UT "
            f"({1 / thermal_voltage(temp):.1f} /V at {temp:g} C)")


# TABLES

def parse(run, device, l_values, w_values, vgs, vds):
    """The stored quantities of one session, shaped (W, L, Vsb, Vds, Vgs)."""
    device = short_name(device)
    raw = run.raw("sweep.raw")
    points = len(vgs) * len(vds)
    if raw.data.shape[0] != points:
        raise CharError(f"{run.deck}: {raw.data.shape[0]} sweep points, expected {points}")
    shape = (len(w_values), len(l_values), len(VSB), len(vds), len(vgs))
    arrays = {quantity: np.empty(shape, dtype=np.float32) for quantity in STORED}
    arrays["cov"] = np.empty(shape[:3], dtype=np.float32)
    overlap = {}
    for line in run.log.splitlines():
        words = line.split()
        if words[:1] == ["cov"]:
            try:
                overlap[int(words[1])] = float(words[3]) - float(words[2])
            except (IndexError, ValueError):
                raise CharError(f"{run.deck}: garbled line '{line}'") from None
    count = len(w_values) * len(l_values) * len(VSB)
    for k in range(count):
        if k not in overlap:
            raise CharError(f"{run.deck}: no gate capacitance line for {instance(k)}")
        iw, rest = divmod(k, len(l_values) * len(VSB))
        il, ib = divmod(rest, len(VSB))
        for quantity in STORED:
            name = f"@{device_path(k, device)}[{quantity}]"
            if quantity == "id":
                name = f"i({name})"
            elif quantity in ("vth", "vdsat"):
                name = f"v({name})"
            values = np.abs(raw[name].real).reshape(len(vds), len(vgs))
            if quantity == "cgg":
                values = values + overlap[k]
            arrays[quantity][iw, il, ib] = values
        arrays["cov"][iw, il, ib] = overlap[k]
    return arrays


def table(device, corner, l_values, l_mode, w_values, w_mode, vgs, vds, vdd, arrays):
    return {
        "format": FORMAT, "kit": "sky130", "device": short_name(device), "corner": corner.name,
        "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "res": corner.res,
        "cap": corner.cap, "sweep_vdd": vdd, "l_mode": l_mode, "w_mode": w_mode,
        "w": np.array(w_values), "l": np.array(l_values), "vsb": np.array(VSB), "vds": vds, "vgs": vgs,
        **arrays, "nonphysical": over_bound(arrays["id"], arrays["gm"], corner.temp),
    }


def write(data, out_dir):
    folder = Path(out_dir) / data["device"]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{data['corner']}.npz"
    np.savez_compressed(target, **{key: np.asarray(value) for key, value in data.items()})
    write_csv(data, folder / f"{data['corner']}.csv")
    return target


def chart_slice(data):
    """Widest finger, Vsb = 0 and the Vds point nearest half the corner supply: the customary chart."""
    vds = np.asarray(data["vds"])
    return len(data["w"]) - 1, 0, int(np.argmin(np.abs(vds - data["vdd"] / 2)))


def write_csv(data, path):
    iw, ib, iv = chart_slice(data)
    width, vds = float(data["w"][iw]), float(data["vds"][iv])
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow([f"# keigm char {data['device']} at {data['corner']}, W = {width:g} um per finger, "
                      f"Vsb = 0 V, Vds = {vds:g} V; the .npz holds every W, Vds and Vsb"])
        out.writerow(["l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz", "cgg_w_f_per_um",
                      "nonphysical"])
        for il, l_value in enumerate(data["l"]):
            for ig, vgs in enumerate(data["vgs"]):
                point = {quantity: float(data[quantity][iw, il, ib, iv, ig]) for quantity in STORED}
                current = max(point["id"], 1e-30)
                out.writerow([f"{l_value:g}", f"{vgs:.3f}", f"{current / width:.6e}",
                              f"{point['gm'] / current:.5g}", f"{point['gm'] / max(point['gds'], 1e-30):.5g}",
                              f"{point['gm'] / (2 * math.pi * max(point['cgg'], 1e-30)):.5g}",
                              f"{point['cgg'] / width:.5e}", int(data["nonphysical"][iw, il, ib, iv, ig])])


def plot(data, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(out_dir) / data["device"]
    folder.mkdir(parents=True, exist_ok=True)
    iw, ib, iv = chart_slice(data)
    width, vds = float(data["w"][iw]), float(data["vds"][iv])
    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(data["l"])))
    for il, l_value in enumerate(data["l"]):
        current = np.maximum(data["id"][iw, il, ib, iv].astype(float), 1e-30)
        gm = data["gm"][iw, il, ib, iv].astype(float)
        gds = np.maximum(data["gds"][iw, il, ib, iv].astype(float), 1e-30)
        keep = current / width > 1e-12
        left.semilogx(current[keep] / width, gm[keep] / current[keep], color=colours[il], label=f"L = {l_value:g} um")
        right.semilogy(gm[keep] / current[keep], gm[keep] / gds[keep], color=colours[il])
    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, ncol=2)
    figure.suptitle(f"{data['device']} at {data['corner']} ({data['process']}, {data['vdd']:g} V, "
                    f"{data['temp']:g} C), W = {width:g} um per finger, Vsb = 0 V, Vds = {vds:g} V")
    figure.tight_layout()
    target = folder / f"{data['corner']}.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return target


# PASSIVES

RESISTORS = ("res_high_po_0p35", "res_xhigh_po_0p35")
RESISTOR_LENGTHS = (10.0, 50.0)
CAPACITOR = "cap_mim_m3_1"
CAPACITOR_SIDES = (10.0, 20.0)


def passives_deck(corner):
    """Two lengths of each poly resistor and two squares of MiM, for a linear fit of each."""
    lines = header(f"keigm char: passives at {corner.name}", corner)
    echoes = []
    for resistor in RESISTORS:
        for k, length in enumerate(RESISTOR_LENGTHS):
            name = f"{resistor}_{k}"
            lines += [f"v{name} a{name} 0 dc 0.1", f"x{name} a{name} 0 0 {kit.PREFIX}{resistor} w=0.35 l={length:g}"]
            echoes.append(f"echo ohm {resistor} {length:g} $&r{name}")
    for k, side in enumerate(CAPACITOR_SIDES):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 {kit.PREFIX}{CAPACITOR} w={side:g} l={side:g}"]
        echoes.append(f"echo farad {CAPACITOR} {side:g} $&ac1.cap{k}")
    lines += [".control", "save all", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    lines += [f"let cap{k} = abs(imag(i(vc{k})))/(2*pi*{AC_HZ:g})" for k in range(len(CAPACITOR_SIDES))]
    lines += ["op"]
    for resistor in RESISTORS:
        for k in range(len(RESISTOR_LENGTHS)):
            lines.append(f"let r{resistor}_{k} = 0.1/abs(i(v{resistor}_{k}))")
    lines += [*echoes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_passives(run, corner):
    found = {}
    for line in run.log.splitlines():
        words = line.split()
        if words[:1] in (["ohm"], ["farad"]):
            try:
                found[(words[1], float(words[2]))] = float(words[3])
            except (IndexError, ValueError):
                raise CharError(f"{run.deck}: garbled line '{line}'") from None
    result = {"format": FORMAT, "kit": "sky130", "corner": corner.name}
    for resistor in RESISTORS:
        short, long = (found.get((resistor, length)) for length in RESISTOR_LENGTHS)
        if short is None or long is None:
            raise CharError(f"{run.deck}: no resistance of {resistor}")
        per_um = (long - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
        result[resistor] = {"w": 0.35, "ohm_per_um": per_um, "ohm_fixed": short - per_um * RESISTOR_LENGTHS[0],
                            "l_min": RESISTOR_LENGTHS[0], "l_max": 500.0}
    small, large = (found.get((CAPACITOR, side)) for side in CAPACITOR_SIDES)
    if small is None or large is None:
        raise CharError(f"{run.deck}: no capacitance of {CAPACITOR}")
    # C = area term * side^2 + perimeter term * 4 side, from the two squares
    (a1, a2), (p1, p2) = (side ** 2 for side in CAPACITOR_SIDES), (4 * side for side in CAPACITOR_SIDES)
    perimeter = (large * a1 - small * a2) / (p2 * a1 - p1 * a2)
    result[CAPACITOR] = {"f_per_um2": (small - perimeter * p1) / a1, "f_per_um": perimeter,
                         "side_min": 2.0, "side_max": 30.0}
    return result


# RUN

def characterise(devices, corner_names, l_specs, w_specs, vdd=1.2, out_dir="build/char", workers=None,
                 plots=True, limits_file=kit.LIMITS_FILE, stream=None, report=None):
    """Sweep every device at every corner and write one table per device and corner.

    A width range runs one session per finger width, merged afterwards, so that the cores
    share the work; a width list runs all its widths in one session. Each table's count of
    points over 1/UT goes to report (standard output unless given).
    """
    if not 0.5 <= vdd <= 2.0:
        raise CharError(f"--vdd {vdd:g} is outside 0.5 to 2.0 V")
    locked = kit.corners(limits_file)
    names = list(locked) if not corner_names else list(corner_names)
    for name in names:
        if name not in locked:
            raise CharError(f"corner '{name}' is not a locked corner ({', '.join(locked)})")
    out_dir = Path(out_dir)
    jobs, plans, groups = [], {}, {}
    for device in devices:
        if device == PASSIVES:
            for name in names:
                jobs.append((f"{PASSIVES}_{name}", passives_deck(locked[name])))
                plans[jobs[-1][0]] = (PASSIVES, locked[name])
            continue
        device = short_name(device)
        l_values, l_mode = lengths(l_specs[device], device)
        w_values, w_mode = widths(w_specs[device], device)
        chunks = [[width] for width in w_values] if w_mode == "range" else [w_values]
        for name in names:
            corner = locked[name]
            group = (device, name)
            groups[group] = (corner, l_values, l_mode, w_values, w_mode, len(chunks))
            for number, chunk in enumerate(chunks):
                text, vgs, vds = deck(device, corner, l_values, chunk, vdd)
                job = f"{device}_{name}_{number}"
                jobs.append((job, text))
                plans[job] = (group, chunk, vgs, vds)

    parts, parts_lock = {}, threading.Lock()
    counts = {}

    def merge(group):
        corner, l_values, l_mode, w_values, w_mode, count = groups[group]
        arrays = {quantity: [] for quantity in (*STORED, "cov")}
        for _, part in sorted(parts[group]):
            with np.load(part) as loaded:
                vgs, vds = loaded["vgs"], loaded["vds"]
                for quantity in arrays:
                    arrays[quantity].append(loaded[quantity])
            part.unlink()
        merged = {quantity: np.concatenate(values, axis=0) for quantity, values in arrays.items()}
        data = table(group[0], corner, l_values, l_mode, w_values, w_mode, vgs, vds, vdd, merged)
        target = write(data, out_dir)
        counts[group] = bound_line(data)
        if plots:
            with PLOT_LOCK:
                plot(data, out_dir)
        return target

    def handle(run):
        plan = plans[run.deck.stem]
        if plan[0] == PASSIVES:
            result = parse_passives(run, plan[1])
            folder = out_dir / PASSIVES
            folder.mkdir(parents=True, exist_ok=True)
            target = folder / f"{plan[1].name}.toml"
            target.write_text(tomli_w.dumps(result))
            return target
        group, chunk, vgs, vds = plan
        device = group[0]
        corner, l_values, *_ = groups[group]
        arrays = parse(run, device, l_values, chunk, vgs, vds)
        (run.folder / "sweep.raw").unlink()
        part = out_dir / device / f".{corner.name}_{run.deck.stem}.npz"
        part.parent.mkdir(parents=True, exist_ok=True)
        np.savez(part, vgs=vgs, vds=vds, **arrays)
        with parts_lock:
            parts.setdefault(group, []).append((groups[group][3].index(chunk[0]), part))
            complete = len(parts[group]) == groups[group][5]
        # the worker that brings the last width of a table writes it, while the others sweep on
        return merge(group) if complete else None

    batch = spice.Batch(out_dir / "runs", workers=workers, label="keigm char", stream=stream)
    written = [path for path in batch.map(jobs, handle) if path is not None]
    for group, (*_, count) in groups.items():
        if len(parts.get(group, [])) != count:
            raise CharError(f"{group[0]} at {group[1]}: {len(parts.get(group, []))} of {count} width sessions came back")
    for group in groups:
        print(counts[group], file=report if report is not None else sys.stdout)
    return written
