#!/usr/bin/env python3
import dataclasses
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import handmodel, kit, netlist, spice  # noqa: E402

CONFIG = "signoff/gmc_cell.toml"
BENCH = ROOT / "benches/cmfb_loop.sp"
NETLIST = ROOT / "build/gmc_cell/gmc_cell.spice"
SEED_4PF = ROOT / "tests/cases/sizes_4pf_seed.toml"
TABLES = ROOT / "build/char"
RUNS = ROOT / "build/studies/cmfb_loop_hand"
CORNERS = ("tt", "ff", "ff_hot", "ss_cold")
LOADS = (1e-12, 4e-12)
BENCH_PARAMS = ".param vdd=1.2 cload=1p"
TARGETS = (45.0, 55.0)  # deg, the locked row and the project's design row
SPEC_TARGET = 82.1  # deg, specs/gmc_cell.toml and specs/gmc_cell_4pf.toml: 45 and a margin of 37.1
ABLATION_CASES = (("tt", 1e-12), ("tt", 4e-12), ("ff", 4e-12))
BIAS_NODES = ("bnc", "bpc", "bp", "nbt", "rs")


def bench_deck(corner, netlist_text, c_load):
    """benches/cmfb_loop.sp at one corner and load, with the corner's models as signoff sim includes them."""
    lines = BENCH.read_text().splitlines()
    if lines.count(BENCH_PARAMS) != 1:
        raise ValueError(f"{BENCH} no longer sets '{BENCH_PARAMS}' once; the deck cannot be set to a corner")
    lines[lines.index(BENCH_PARAMS)] = f".param vdd={corner.vdd:g} cload={c_load:g}"
    return "\n".join([lines[0], *corner.library_lines(), f".temp {corner.temp:g}", netlist_text, *lines[1:]]) + "\n"


def bench(corner, netlist_text, c_load, folder):
    """DC gain, first and last crossing, phase margin over both and gain margin of one run of the bench."""
    values = spice.run(bench_deck(corner, netlist_text, c_load), folder).figures(
        ["dc_gain_db", "ugf", "ugf_last", "pm_deg", "gm_db"])
    return {"gain_db": values["dc_gain_db"], "ugf_hz": values["ugf"], "last_ugf_hz": values["ugf_last"],
            "pm_deg": values["pm_deg"], "gm_db": values["gm_db"]}


def signoff(corner):
    """The bench's figures at 1 and 4 pF from signoff sim on the adopted schematic."""
    command = ["signoff", "sim", CONFIG, "cmfb_loop", "--corner", corner, "--schematic", "--samples", "0",
               "--at", "cload=1p,4p", "-j", "1", "--out", str(RUNS / f"signoff_{corner}")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for load, figures in re.findall(rf"^cmfb_loop {corner} cload=(\d)p: (.+)$", done.stdout, re.M):
        values = {name.strip(): float(value) for name, value in (item.split("=") for item in figures.split(","))}
        found[float(load) * 1e-12] = {"gain_db": values["dc_gain_db"], "ugf_hz": values["ugf"],
                                       "pm_deg": values["pm_deg"]}
    if done.returncode != 0 or len(found) != len(LOADS):
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return found


def line(design, corner, c_load, hand, simulated):
    return (f"{design:9s} {corner:8s} {c_load * 1e12:4.0f} {hand['gain_db']:7.2f} {simulated['gain_db']:7.2f} "
            f"{hand['ugf_hz'] / 1e6:7.3f} {simulated['ugf_hz'] / 1e6:7.3f} {hand['pm_deg']:6.1f} "
            f"{simulated['pm_deg']:6.1f}")


def with_side(netlist_text, side):
    text, count = re.subn(r"^(xcc[ab] \S+ \S+ \S+) w=\S+ l=\S+$", rf"\1 w={side:g} l={side:g}", netlist_text, flags=re.M)
    if count != 2:
        raise ValueError("the netlist does not have the two MiM lines xcca and xccb")
    return text


def ablated(tables, text, c_load, part):
    """The loop with one part of the model taken out, to show what each part is worth."""
    point = handmodel.folded_cascode(tables, text)
    split = handmodel.gate_split
    try:
        if part == "gate capacitance whole at the source":
            handmodel.gate_split = lambda point: (point.cgg - point.cov, 0.0, 0.0)
        if part == "native pairs without drain conductance":
            point.points = dict(point.points, ca1=dataclasses.replace(point.points["ca1"], gds=0.0))
        circuit = handmodel.cmfb_circuit(tables, text, c_load, operating_point=point)
    finally:
        handmodel.gate_split = split
    if part == "bias nodes at AC ground":
        for node in BIAS_NODES:
            circuit.conductance(node, None, 1e3)
    return handmodel.cmfb_figures(circuit)


def main():
    for path in (NETLIST, TABLES / "passives/ff.toml"):
        if not path.is_file():
            sys.exit(f"{path} is missing; run make netlist, make char-ci and keigm char --corners ff first")
    corners = kit.corners()
    designs = {"adopted": NETLIST.read_text(), "seed 4 pF": netlist.render(netlist.read_sizes(SEED_4PF))}
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"# Output of studies/cmfb_loop_hand.py, started {started}: handmodel.cmfb_loop on the tables of "
          f"build/char against benches/cmfb_loop.sp, nominal schematic, the adopted design through signoff sim "
          f"and the 4 pF seed (tests/cases/sizes_4pf_seed.toml) through the same deck in keigm.spice.")
    print(f"{'design':9s} {'corner':8s} {'pF':>4s} {'gain dB':>15s} {'UGF MHz':>15s} {'PM deg':>13s}")
    print(f"{'':23s} {'hand':>7s} {'bench':>7s} {'hand':>7s} {'bench':>7s} {'hand':>6s} {'bench':>6s}")
    for name in CORNERS:
        tables = handmodel.Tables(corners[name], TABLES)
        simulated = signoff(name)
        for design, text in designs.items():
            point = handmodel.folded_cascode(tables, text)
            for c_load in LOADS:
                hand = handmodel.cmfb_loop(tables, text, c_load, operating_point=point)
                if design == "adopted":
                    measured = simulated[c_load]
                else:
                    measured = bench(corners[name], text, c_load, RUNS / f"seed_{name}_{c_load * 1e12:g}p")
                print(line(design, name, c_load, hand, measured))

    # what each part of the model is worth, on the adopted design
    print("# the adopted design with one part of the model taken out (bench as above)")
    measured = {(name, c_load): bench(corners[name], designs["adopted"], c_load,
                                      RUNS / f"ablation_{name}_{c_load * 1e12:g}p")
                for name, c_load in ABLATION_CASES}
    for part in ("bias nodes at AC ground", "gate capacitance whole at the source",
                 "native pairs without drain conductance"):
        for name, c_load in ABLATION_CASES:
            hand = ablated(handmodel.Tables(corners[name], TABLES), designs["adopted"], c_load, part)
            print(line("adopted", name, c_load, hand, measured[name, c_load]) + f"  {part}")

    # the MiM that brings the 4 pF seed to each target at ff, checked on the bench
    print("# MiM side per output for the CMFB phase margin at ff, 4 pF, nominal, seed 4 pF")
    tables_tt = handmodel.Tables(corners["tt"], TABLES)
    tables_ff = handmodel.Tables(corners["ff"], TABLES)
    text = designs["seed 4 pF"]
    for target in TARGETS:
        side = handmodel.compensation_for_margin(tables_ff, text, target, 4e-12)
        resized = with_side(text, side)
        hand = handmodel.cmfb_loop(tables_ff, resized, 4e-12)
        measured = bench(corners["ff"], resized, 4e-12, RUNS / f"seed_side_{side:g}")
        print(f"target {target:g} deg: side {side:g} um, {tables_tt.passives.capacitance(side, side) * 1e12:.3f} pF "
              f"at tt, {tables_ff.passives.capacitance(side, side) * 1e12:.3f} pF at ff; "
              + line("seed 4 pF", "ff", 4e-12, hand, measured))

    # the same rule by hand at the sizing corner ff_hot, up to the spec's target of 45 + 37.1 deg
    print("# MiM side per output by hand at ff_hot, 4 pF")
    tables_hot = handmodel.Tables(corners["ff_hot"], TABLES)
    for design, text in designs.items():
        for target in (*TARGETS, SPEC_TARGET):
            side = handmodel.compensation_for_margin(tables_hot, text, target, 4e-12)
            print(f"{design}, target {target:g} deg: side {side:g} um, "
                  f"{tables_tt.passives.capacitance(side, side) * 1e12:.3f} pF at tt")


if __name__ == "__main__":
    main()
