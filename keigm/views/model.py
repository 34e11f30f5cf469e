import argparse
import cmath
import io
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import kit, spice

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/gmc_cell/gmc_cell.spice"
PARAMS = ROOT / "views/gmc_cell_params.spice"
BUILT = ROOT / "build/gmc_cell/views/gmc_cell_params.spice"  # signoff compares it with PARAMS
BENCHES = ROOT / "benches"
CORNERS = ("tt", "ss_cold", "ff_hot")
MODULE = "gmc_cell"
PORTS = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"
LOAD = 1e-12  # per output, as in the benches
VCM = 0.5
DIGITS = 4
VOLT_STEP = 1e-6  # offsets are rounded to this, as ngspice solves node voltages no finer

# the model's parameters in the order of the file, with their units
PARAMETERS = {
    "gm": "S", "vlin": "V", "voff": "V", "fp2": "Hz", "rout": "ohm", "cout": "F", "cin": "F",
    "gcm": "S", "rcm": "ohm", "fcm": "Hz", "vcmo": "V", "idd": "A",
}

# FREQUENCIES
GAIN_HZ = 10.0          # DC figures
CAPACITANCE_HZ = 1e6    # cin and cout; at tt cout is flat from 100 Hz to 300 MHz
SATURATED_V = 0.2       # differential input where the output current has clipped


class ModelError(RuntimeError):
    pass


# BENCHES

def bench(name, corner):
    """A bench deck of benches/ as (title, circuit, control), with the corner's supply and a 1 pF load."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"bench {path} is missing")
    text = path.read_text()
    circuit, control = spice.split_bench(text)
    title, circuit = circuit.split("\n", 1)
    lines, found = [], set()
    for line in circuit.splitlines():
        if line.lower().startswith(".param"):
            for key, value in (("vdd", f"{corner.vdd:g}"), ("cload", f"{LOAD * 1e12:g}p")):
                line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
                found.update([key] * count)
        if line.strip().lower() != ".end":
            lines.append(line)
    missing = {"vdd", "cload"} - found
    if missing:
        raise ModelError(f"bench {path} sets no {' or '.join(sorted(missing))} in a .param line")
    return title, "\n".join(lines) + "\n", control


def op_control(control):
    """The op bench's control with the signed output common mode and output difference added."""
    return control + "\n".join([
        "let out_cm_mv = (v(outp) + v(outn))/2*1e3",
        "let vod_uv = (v(outp) - v(outn))*1e6",
        "print out_cm_mv vod_uv",
    ]) + "\n"


def corner_header(corner):
    lines = [*corner.library_lines(), f".temp {corner.temp:g}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def transistor_deck(title, netlist_text, circuit, control, corner):
    return (f"{title}\n{corner_header(corner)}{netlist_text.rstrip()}\n{circuit}"
            f".control\n{control}.endc\n.end\n")


def resolve_corner(corner):
    if isinstance(corner, kit.Corner):
        return corner
    table = kit.corners()
    if corner not in table:
        raise ModelError(f"unknown corner '{corner}' (the lock has {', '.join(table)})")
    return table[corner]


def read_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"netlist {path} is missing; run make netlist")
    text = path.read_text()
    if not re.search(rf"^\.subckt {MODULE} {PORTS}\s*$", text, re.M | re.I):
        raise ModelError(f"netlist {path} has no '.subckt {MODULE} {PORTS}' line")
    return text


# MEASUREMENT DECKS

SUPPLIES = "vdd vdda 0 {vdd}\nvss vssa 0 0\nvcm vcm 0 {vcm}\n"
NODESET = ".nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8 v(xdut.cb)=0.8\n"


def gm_circuit(corner):
    """Outputs shorted together, the differential input driven about VCM; the CMFB holds the common mode."""
    return (SUPPLIES.format(vdd=corner.vdd, vcm=VCM)
            + f"vic cmi 0 {VCM}\nvd inp cmi dc 0 ac 0.5\nen inn cmi cmi inp 1\n"
            + "xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell\nvshort outp outn dc 0\n" + NODESET)


GM_CONTROL = f"""set filetype=binary
ac dec 20 1 1g
write gm_ac.raw i(vshort) i(vd)
dc vd {-SATURATED_V / 2:g} {SATURATED_V / 2:g} {SATURATED_V / 2:g}
write gm_dc.raw i(vshort)
"""


def output_circuit(corner):
    """Inputs tied to the opposite outputs for DC only, a differential test current into the outputs."""
    return (SUPPLIES.format(vdd=corner.vdd, vcm=VCM)
            + "lp inp outn 1g\nln inn outp 1g\ncp inp 0 1\ncn inn 0 1\n"
            + "xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell\n"
            + "iop 0 outp dc 0 ac 0.5\nion 0 outn dc 0 ac -0.5\n" + NODESET)


OUTPUT_CONTROL = """set filetype=binary
ac dec 20 1 1g
write output_ac.raw v(outp) v(outn)
"""


def decks(netlist_text, corner):
    title = f"* gmc_cell model parameters at {corner.name}"
    result = {
        "gm": transistor_deck(title + ": short-circuit transconductance", netlist_text, gm_circuit(corner),
                              GM_CONTROL, corner),
        "output": transistor_deck(title + ": output admittance", netlist_text, output_circuit(corner),
                                  OUTPUT_CONTROL, corner),
    }
    bench_title, circuit, control = bench("cmfb_loop", corner)
    result["cmfb_loop"] = transistor_deck(bench_title, netlist_text, circuit, control, corner)
    bench_title, circuit, control = bench("op", corner)
    result["op"] = transistor_deck(bench_title, netlist_text, circuit, op_control(control), corner)
    return result


# READING

def at(frequency, values, target):
    """A complex response at target, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz is outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(math.log(target), x, values.real), np.interp(math.log(target), x, values.imag))


def cmfb_fit(gain_db, ugf_hz, pm_deg, capacitance):
    """gcm, rcm and fcm of a two-pole CM loop, gcm rcm / ((1 + s rcm C)(1 + s / 2 pi fcm)), that has the
    measured DC gain, unity-gain frequency and phase margin with C on each output.

    With lag = 180 - pm shared as theta1 + theta2 between the output pole and the CMFB pole,
    |L| = 1 at the unity-gain frequency gives cos(theta1) cos(theta2) = 1 / L0.
    """
    gain = 10 ** (gain_db / 20)
    lag = math.radians(180 - pm_deg)
    if gain <= 1 or ugf_hz <= 0 or not 0 < lag < math.pi:
        raise ModelError(f"CMFB loop of {gain_db:.3g} dB, {ugf_hz:.3g} Hz, {pm_deg:.3g} deg has no two-pole fit")
    spread = 2 / gain - math.cos(lag)
    if abs(spread) > 1:
        raise ModelError(f"CMFB loop of {gain_db:.3g} dB and {pm_deg:.3g} deg of phase margin has no two-pole fit")
    split = math.acos(spread)
    output_angle, amplifier_angle = (lag + split) / 2, (lag - split) / 2
    if not (0 < amplifier_angle < math.pi / 2 and 0 < output_angle < math.pi / 2):
        raise ModelError(f"CMFB loop of {gain_db:.3g} dB and {pm_deg:.3g} deg of phase margin has no two-pole fit")
    omega = 2 * math.pi * ugf_hz
    rcm = math.tan(output_angle) / (omega * capacitance)
    return {"gcm": gain / rcm, "rcm": rcm, "fcm": ugf_hz / math.tan(amplifier_angle)}


def parameters(gm_raw, dc_raw, output_raw, cmfb, op):
    """The model's parameters from the four runs."""
    frequency = gm_raw.data[:, 0].real
    short = 2 * gm_raw["i(vshort)"]  # vid of 1 V drives half a volt each side
    gm = at(frequency, short, GAIN_HZ).real
    if gm <= 0:
        raise ModelError(f"short-circuit transconductance {gm:.3g} S is not positive")
    omega = 2 * math.pi * CAPACITANCE_HZ
    cin = at(frequency, -gm_raw["i(vd)"], CAPACITANCE_HZ).imag / omega

    frequency_out = output_raw.data[:, 0].real
    admittance = 1 / (output_raw["v(outp)"] - output_raw["v(outn)"])  # half an ampere each side
    rout = 1 / at(frequency_out, admittance, GAIN_HZ).real
    cout = at(frequency_out, admittance, CAPACITANCE_HZ).imag / omega
    if rout <= 0 or cout <= 0 or cin < 0:
        raise ModelError(f"output resistance {rout:.3g} ohm, output capacitance {cout:.3g} F or input "
                         f"capacitance {cin:.3g} F is not positive")

    # the non-dominant pole from the transconductance's phase lag near the loop's unity gain
    ugf = gm / (2 * math.pi * (LOAD + cout + 2 * cin))
    lag = -cmath.phase(at(frequency, short, ugf))
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"transconductance phase lag {math.degrees(lag):.3g} deg at {ugf:.3g} Hz gives no pole")
    fp2 = ugf / math.tan(lag)

    clipped = np.abs(dc_raw["i(vshort)"].real)
    if len(clipped) != 3:
        raise ModelError(f"input sweep has {len(clipped)} points, not 3")
    vlin = (clipped[0] + clipped[2]) / gm

    gain = gm * rout
    result = {"gm": gm, "vlin": vlin, "voff": -op["vod_uv"] * 1e-6 * (1 + gain) / gain, "fp2": fp2,
              "rout": rout, "cout": cout, "cin": cin,
              **cmfb_fit(cmfb["dc_gain_db"], cmfb["ugf_mhz"] * 1e6, cmfb["pm_first_deg"], cout + LOAD),
              "vcmo": op["out_cm_mv"] * 1e-3 - VCM, "idd": op["total_ua"] * 1e-6}
    for name, value in result.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
    return result


def measure(netlist=NETLIST, corner="tt", folder=None, workers=2):
    """The model's parameters of the schematic netlist at a corner, nominal devices, and the figures
    that they come from (the transistor's CMFB loop and operating point)."""
    corner = resolve_corner(corner)
    netlist_text = read_netlist(netlist)
    jobs = decks(netlist_text, corner)
    with tempfile.TemporaryDirectory(prefix="keigm-model-") as scratch:
        root = Path(folder) if folder else Path(scratch)
        batch = spice.Batch(root / corner.name, workers=workers, label=f"model parameters at {corner.name}",
                            stream=io.StringIO())

        def read(run):
            name = run.deck.stem
            if name == "gm":
                return run.raw("gm_ac.raw"), run.raw("gm_dc.raw")
            if name == "output":
                return run.raw("output_ac.raw")
            if name == "cmfb_loop":
                # the two-pole fit takes the phase at the first unity crossing, the one ugf_mhz names; the
                # bench's pm_deg is the least over the first and the last crossing, which a two-pole loop
                # cannot have at two frequencies
                figures = run.figures(("dc_gain_db", "ugf_mhz", "phase_ugf", "pm_deg", "last_mhz"))
                return {**figures, "pm_first_deg": 180 + figures["phase_ugf"]}
            return run.figures(("total_ua", "out_cm_mv", "vod_uv"))

        try:
            (gm_raw, dc_raw), output_raw, cmfb, op = batch.map(jobs.items(), read)
        except spice.SpiceError as error:
            raise ModelError(str(error)) from None
    return parameters(gm_raw, dc_raw, output_raw, cmfb, op), {"cmfb_loop": cmfb, "op": op}


# PARAMETER FILE

def rounded(name, value):
    if name in ("voff", "vcmo"):
        value = round(value / VOLT_STEP) * VOLT_STEP
    if value == 0:
        return 0.0
    return float(f"{value:.{DIGITS - 1}e}")


def model_name(corner):
    return f"{MODULE}_{corner}"


def model_card(corner, values):
    """A .model card of the OSDI module for one corner."""
    words = [f"{name}={values[name]:.{DIGITS - 1}e}" for name in PARAMETERS]
    return f".model {model_name(corner)} {MODULE}\n" + "".join(f"+ {word}\n" for word in words)


def params_text(netlist, results):
    """results: {corner: (parameters, figures)}."""
    source = Path(netlist).resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source.name
    lines = [f"* gmc_cell model parameters, generated by python -m keigm.views.model from {shown}; do not edit",
             f"* schematic netlist, nominal devices, {LOAD * 1e12:g} pF per output; parameters rounded to "
             f"{DIGITS} significant digits",
             "* units: " + ", ".join(f"{name} {unit}" for name, unit in PARAMETERS.items())]
    for corner, (values, figures) in results.items():
        spec = resolve_corner(corner)
        cmfb = figures["cmfb_loop"]
        lines += ["", f"* {corner}: {spec.vdd:g} V, {spec.temp:g} C; transistor CMFB loop "
                  f"{cmfb['dc_gain_db']:.4g} dB, {cmfb['ugf_mhz']:.4g} MHz, {cmfb['pm_first_deg']:.4g} deg"]
        lines.append(model_card(corner, {name: rounded(name, value) for name, value in values.items()}).rstrip())
    return "\n".join(lines) + "\n"


def write_params(netlist=NETLIST, out_path=BUILT, corners=CORNERS, folder=None):
    results = {corner: measure(netlist, corner, folder) for corner in corners}
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(params_text(netlist, results))
    return results


def read_params(path):
    """{corner: {parameter: value}} of a parameter file; anything missing, unknown or unreadable fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    cards, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            current = None
            continue
        if words[0].lower() == ".model":
            if len(words) != 3 or words[2].lower() != MODULE or not words[1].lower().startswith(MODULE + "_"):
                raise ModelError(f"{path.name} line {number}: not '.model {MODULE}_CORNER {MODULE}': {line.strip()}")
            current = words[1][len(MODULE) + 1:]
            if current in cards:
                raise ModelError(f"{path.name} line {number}: corner {current} given twice")
            cards[current] = {}
        elif words[0] == "+" and current is not None:
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if not equals or name.lower() not in PARAMETERS:
                    raise ModelError(f"{path.name} line {number}: unknown parameter '{word}'")
                try:
                    number_value = float(value)
                except ValueError:
                    raise ModelError(f"{path.name} line {number}: {name} is not a number: '{value}'") from None
                if not math.isfinite(number_value):
                    raise ModelError(f"{path.name} line {number}: {name} is not finite")
                cards[current][name.lower()] = number_value
        else:
            raise ModelError(f"{path.name} line {number}: unparsed line: {line.strip()[:60]}")
    if not cards:
        raise ModelError(f"parameter file {path} holds no .model card")
    for corner, values in cards.items():
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise ModelError(f"{path.name}: corner {corner} lacks {', '.join(missing)}")
        for name in ("gm", "vlin", "fp2", "rout", "gcm", "rcm", "fcm"):
            if values[name] <= 0:
                raise ModelError(f"{path.name}: corner {corner}: {name} must be positive, not {values[name]:g}")
        for name in ("cout", "cin", "idd"):
            if values[name] < 0:
                raise ModelError(f"{path.name}: corner {corner}: {name} must not be negative")
    return cards


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the gmc_cell model's parameters from the schematic "
                                                 "netlist at the corners and write them as .model cards")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--out", default=str(BUILT))
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        write_params(arguments.netlist, arguments.out, tuple(arguments.corners.split(",")))
    except (ModelError, spice.SpiceError, kit.KitError) as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    print(f"model parameters written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
