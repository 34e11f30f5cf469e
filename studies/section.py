#!/usr/bin/env python3
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import math  # noqa: E402

from keigm import dc_path, spice  # noqa: E402
from keigm import section  # noqa: E402
from keigm.views import model  # noqa: E402

RUNS = ROOT / "build/studies/section"
OUT = ROOT / "studies/section.txt"
CORNERS = ("tt", "ss", "ss_cold", "ff_hot")  # hand against .ac
FAST_CORNERS = ("tt", "ss")  # THD at 1 MHz
VOUT_PPD = 0.5
THD_VCM = (0.44, 0.46, 0.48, 0.50, 0.52, 0.53, 0.54, 0.55)  # at ss
FINE_POINTS = 2000  # the numerical check at ss
SWINGS = (0.4, 0.6)  # Vppd at ss besides 0.5
HEADROOM_VCM = (0.46, 0.50, 0.53)
# one finger of each device of the signal path in the first section's cell
HEADROOM_DEVICES = {
    "m1": ("xm1_1", "nfet_03v3_nvt"), "mt": ("xmt_1", "nfet_01v8_lvt"), "m3": ("xm3_1", "pfet_01v8_lvt"),
    "m5": ("xm5_1", "pfet_01v8_lvt"), "m6": ("xm6_1", "pfet_01v8_lvt"), "m7": ("xm7", "nfet_01v8_lvt"),
    "m8": ("xm8", "nfet_01v8_lvt"), "m9": ("xm9_1", "nfet_01v8_lvt")}


def mim_deck(corner, size):
    """One MiM of the section's size under an AC drive, its capacitance at 100 kHz."""
    return "\n".join([
        "* section MiM capacitance at a corner", *corner.library_lines(), f".temp {corner.temp:g}",
        f"xc a 0 sky130_fd_pr__cap_mim_m3_1 w={size['w']:g} l={size['l']:g}", "va a 0 dc 0 ac 1",
        ".control", "ac lin 1 100k 100k", "let c_pf = imag(-i(va))/(2*pi*100e3)*1e12", "echo c_pf = $&c_pf",
        ".endc", ".end"]) + "\n"


def headroom_deck(text, corner, vcm, amplitude):
    """The THD bench over one settled period, saving Vds and Vdsat of the signal path; the least Vds - Vdsat of each."""
    params = {"amp": amplitude, "freq": 100e3, "settle": 3, "periods": 1, "points": 400}
    deck = section.deck(text, corner, section.THD_BENCH, vcm, params)
    saves, measures = ["save v(outp) v(outn)"], []
    for key, (instance, device) in HEADROOM_DEVICES.items():
        probe = f"@m.xdut.xcell.{instance}.msky130_fd_pr__{device}"
        saves.append(f"save {probe}[vds] {probe}[vdsat]")
        measures += [f"let least_{key} = minimum(abs({probe}[vds]) - abs({probe}[vdsat]))",
                     f"echo least_{key} = $&least_{key}"]
    if deck.count("tran $&step") != 1 or deck.count("linearize v(outp) v(outn)") != 1:
        raise ValueError("the THD bench has no single tran and linearize line")
    deck = deck.replace("tran $&step", "\n".join(saves) + "\ntran $&step")
    return deck.replace("linearize v(outp) v(outn)", "\n".join(measures) + "\nlinearize v(outp) v(outn)")


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    sizes, text = section.render()
    _, path_text = dc_path.render()
    corners = section.corners()
    params = model.read_params(ROOT / "views/gmc_cell_params.spice")
    lines = [f"# Output of studies/section.py at commit {commit}, started {started}: benches/section_ac.sp and "
             "benches/section_thd.sp on one section loaded by a second, 1 pF per output on the second; "
             "schematic, nominal devices, one ngspice at a time"]

    # HAND AGAINST .AC
    hand_rows, ac_rows = {}, {}
    for name in CORNERS:
        corner = corners[name]
        if name in params:
            card, source = params[name], "views/gmc_cell_params.spice"
        else:
            card, _ = model.measure(corner=corner, folder=RUNS / "model", workers=1)
            source = "keigm.views.model.measure at this corner"
        cell = section.cell_from_params(card)
        c_in = spice.run(mim_deck(corner, sizes["device"]["cin"]), RUNS / f"mim_{name}").figures(["c_pf"])["c_pf"]
        c_f = spice.run(mim_deck(corner, sizes["device"]["cf"]), RUNS / f"mim_{name}_f").figures(["c_pf"])["c_pf"]
        r_dc = dc_path.bench(corner, RUNS / f"dc_path_{name}", path_text)["r_gohm"]
        lines.append(f"cell {name} ({source}): gm = {cell.gm * 1e6:.4g} uS, c_dev = {cell.c_dev * 1e15:.4g} fF, "
                     f"c_gate = {cell.c_gate * 1e15:.4g} fF, fp2 = {cell.fp2 / 1e6:.4g} MHz; "
                     f"C_in = {c_in:.4g} pF, C_f = {c_f:.4g} pF, R_dc = {r_dc:.4g} GOhm")
        hand_rows[name] = section.hand(cell, c_in * 1e-12, c_f * 1e-12, r_dc * 1e9)
        ac_rows[name] = section.ac(corner, RUNS / f"ac_{name}", text)
        lines.append(f"hand {name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in hand_rows[name].items()))
        lines.append(f"ac {name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in ac_rows[name].items()))
        misses = section.misses(hand_rows[name], ac_rows[name])
        lines.append(f"hand against ac {name}: " + ("; ".join(misses) if misses else "within 10 %"))
        print(*lines[-4:], sep="\n", flush=True)

    # THD
    runs = [(name, 0.5, VOUT_PPD, 100e3, 1000) for name in corners]
    runs += [("ss", 0.5, VOUT_PPD, 100e3, FINE_POINTS)]
    runs += [("ss", vcm, VOUT_PPD, 100e3, 1000) for vcm in THD_VCM if vcm != 0.5]
    runs += [("ss", 0.5, vppd, 100e3, 1000) for vppd in SWINGS]
    runs += [(name, 0.5, VOUT_PPD, 1e6, 1000) for name in FAST_CORNERS]
    gains = {}
    for name, vcm, vppd, frequency, points in runs:
        corner = corners[name]
        if (name, vcm) not in gains:
            gains[name, vcm] = section.ac(corner, RUNS / f"ac_{name}_{vcm:g}", text, vcm=vcm)["gain_100k_db"]
        amplitude = vppd / 2 / 10 ** (gains[name, vcm] / 20)
        folder = RUNS / f"thd_{name}_{vcm:g}_{vppd:g}_{frequency:g}_{points}"
        result = section.thd_run(corner, folder, text, amplitude, vcm=vcm, frequency=frequency, points=points)
        lines.append(f"thd {name} vcm = {vcm:g} V, {frequency / 1e3:g} kHz, {points} points a period, input "
                     f"{amplitude:.4g} V peak differential: vppd = {result['vppd']:.4g}, thd_db = {result['thd_db']:.2f}, "
                     f"hd2_db = {result['hd2_db']:.1f}, hd3_db = {result['hd3_db']:.2f}, "
                     f"out_cm_mv = {result['out_cm_mv']:.2f}")
        print(lines[-1], flush=True)

    # HEADROOM OVER THE SWING
    for vcm in HEADROOM_VCM:
        amplitude = VOUT_PPD / 2 / 10 ** (gains["ss", vcm] / 20)
        run = spice.run(headroom_deck(text, corners["ss"], vcm, amplitude), RUNS / f"headroom_ss_{vcm:g}",
                        "headroom.sp")
        found = run.figures([f"least_{key}" for key in HEADROOM_DEVICES])
        lines.append(f"headroom ss vcm = {vcm:g} V, least Vds - Vdsat over one period at 0.5 Vppd: "
                     + ", ".join(f"{key} {found[f'least_{key}']:.3f} V" for key in HEADROOM_DEVICES))
        print(lines[-1], flush=True)
    OUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
