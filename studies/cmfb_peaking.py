#!/usr/bin/env python3
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import cmfb_loop_hand  # noqa: E402
from keigm import handmodel, kit, spice  # noqa: E402

NETLIST = ROOT / "build/gmc_cell/gmc_cell.spice"
SEED = ROOT / "tests/cases/gmc_cell_seed_mim_1p.spice"
TABLES = ROOT / "build/char"
RUNS = ROOT / "build/studies/cmfb_peaking"
CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = (1e-12, 4e-12)
SEED_SIDES = {"seed, 1.0 pF": None, "seed, 0.3 pF": 12.1, "seed, 0.2 pF": 9.85}  # MiM per output at tt
NODAL_CASES = (("adopted", "tt"), ("adopted", "ff_hot"), ("seed, 1.0 pF", "tt"))
SWEEP_SIDES = {1e-12: (8.0, 10.0, 12.0, 13.99, 16.0, 18.0, 20.0, 21.0, 22.0, 24.0),
               4e-12: (13.99, 16.0, 17.0, 18.0, 19.0, 20.0, 22.0, 26.0)}  # um, MiM of the adopted design at tt
OP_VALUES = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css",
             "csb", "cbg", "cbd", "cbs", "cbb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
TERMINALS = "dgsb"
NODAL_DEVICES = ("ca1", "ta1", "la", "ka", "kb", "na", "sa", "nb", "sb", "m9", "m7", "m5", "m3", "m1", "mt",
                 "mb1", "mb2", "mp1", "mp2", "mnc", "mpn", "mpc", "mnp")


def crosses_again(figures):
    return figures["last_ugf_hz"] > 1.05 * figures["ugf_hz"]


def line(design, corner, c_load, hand, simulated):
    last = (f"{hand['last_ugf_hz'] / 1e6:6.2f} {simulated['last_ugf_hz'] / 1e6:6.2f}"
            if crosses_again(hand) or crosses_again(simulated) else f"{'-':>6s} {'-':>6s}")
    return (f"{design:13s} {corner:8s} {c_load * 1e12:3.0f} {hand['gm_db']:7.2f} {simulated['gm_db']:7.2f} "
            f"{hand['pm_deg']:6.1f} {simulated['pm_deg']:6.1f} {last} {hand['ugf_hz'] / 1e6:6.3f} "
            f"{simulated['ugf_hz'] / 1e6:6.3f} {hand['closed_unstable_poles']:4d}")


# THE HALF CIRCUIT ON NGSPICE'S OPERATING POINT

def operating_values(corner, text, c_load, folder):
    """ngspice's small-signal values of one finger of every device of the loop, times its fingers."""
    fets = handmodel.fets_of(text)
    keys = [key for key in fets if key in NODAL_DEVICES]
    lines = [cmfb_loop_hand.bench_deck(corner, text, c_load).split(".control")[0], ".control", "op"]
    for key in keys:
        fet = fets[key]
        name = f"x{key}_1" if fet.nf > 1 else f"x{key}"
        for value in OP_VALUES:
            lines += [f"let v = {fet.nf} * @m.xdut.{name}.m{kit.PREFIX}{fet.model}[{value}]",
                      f"echo {key}.{value} = $&v"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder).figures()
    return {key: {value: figures[f"{key}.{value}"] for value in OP_VALUES} for key in keys}


class OperatingCircuit(handmodel.CmfbCircuit):
    """The hand model's half circuit with ngspice's values, stamped the hand model's way or with BSIM's whole matrix."""

    values_of = {}
    whole = False

    def transistor(self, point, drain, gate, source, split, count=1):
        v = self.values_of[point.fet.key]
        if not self.whole:
            cov = v["cgso"] + v["cgdo"] + v["cgbo"]
            point = handmodel.Point(point.fet, point.id, point.vgs, point.vds, point.vsb, v["gm"], v["gds"],
                                    v["gmbs"], v["cgg"] + cov, cov, point.vdsat, -v["cgs"], -v["cgd"])
            return super().transistor(point, drain, gate, source, handmodel.gate_split(point), count)
        self.vccs(drain, source, gate, source, count * v["gm"])
        self.vccs(drain, source, None, source, count * v["gmbs"])
        self.conductance(drain, source, count * v["gds"])
        nodes = dict(zip(TERMINALS, (drain, gate, source, None)))
        # BSIM's charge matrix as it stands, dQi/dVj, rows and columns summing to zero
        for i in TERMINALS:
            if nodes[i] in (None, handmodel.SENSE):
                continue
            row = self.index[nodes[i]]
            for j in TERMINALS:
                value = count * (v["cbb"] if i == j == "b" else v[f"c{i}{j}"])
                if nodes[j] == handmodel.SENSE:
                    self.drive_c[row] -= value
                elif nodes[j] is not None:
                    self.transit[row, self.index[nodes[j]]] += value
        self.capacitance(gate, source, count * v["cgso"])
        self.capacitance(gate, drain, count * v["cgdo"])
        self.capacitance(gate, None, count * v["cgbo"])
        self.capacitance(drain, None, count * v["capbd"])
        self.capacitance(source, None, count * v["capbs"])


def operating_circuit(tables, text, c_load, values, whole):
    OperatingCircuit.values_of, OperatingCircuit.whole = values, whole
    handmodel.CmfbCircuit, original = OperatingCircuit, handmodel.CmfbCircuit
    try:
        circuit = handmodel.cmfb_circuit(tables, text, c_load)
    finally:
        handmodel.CmfbCircuit = original
    if whole:
        # the sensing gates' own row on the outputs, in place of the hand model's load
        sense = circuit.values["points"]["ca1"]
        cgs, cgd, cgb = handmodel.gate_split(sense)
        degeneration = 1 / (sense.gm + sense.gmb + sense.gds) + circuit.values["r_degen"]
        follow = sense.gm * degeneration / (1 + (sense.gm + sense.gmb + sense.gds) * degeneration)
        out = circuit.index["out"]
        circuit.c[out, out] -= 2 * ((cgs + sense.cov / 2) * (1 - follow) + cgd + sense.cov / 2 + cgb)
        v = values["ca1"]
        circuit.c[out, out] += 2 * (v["cgso"] + v["cgdo"] + v["cgbo"])
        circuit.transit[out, out] += 2 * v["cgg"]
        circuit.transit[out, circuit.index["ta"]] += 2 * v["cgs"]
        circuit.transit[out, circuit.index["ca"]] += 2 * v["cgd"]
    return circuit


def without_transit(tables, text, c_load):
    original = handmodel.CmfbCircuit.transcapacitance
    handmodel.CmfbCircuit.transcapacitance = lambda self, *arguments: None
    try:
        return handmodel.cmfb_figures(handmodel.cmfb_circuit(tables, text, c_load))
    finally:
        handmodel.CmfbCircuit.transcapacitance = original


def main():
    for path in (NETLIST, TABLES / "nfet_01v8_lvt/tt.npz"):
        if not path.is_file():
            sys.exit(f"{path} is missing; run make netlist and make char-ci first")
    corners = kit.corners()
    seed = SEED.read_text()
    designs = {"adopted": NETLIST.read_text()}
    for name, side in SEED_SIDES.items():
        designs[name] = seed if side is None else cmfb_loop_hand.with_side(seed, side)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"# Output of studies/cmfb_peaking.py at commit {commit}, started {started}: handmodel.cmfb_loop on the "
          f"tables of build/char against benches/cmfb_loop.sp through keigm.spice, nominal schematic. The seeds are "
          f"{SEED.relative_to(ROOT)} with its MiM as named (per output at tt).")
    print("# gm: gain margin (dB), pm: least phase margin over the first and last crossing (deg), last: the last "
          "falling crossing (MHz) where there are two, rhp: closed-loop poles in the right half plane by hand")
    print(f"{'design':13s} {'corner':8s} {'pF':>3s} {'gm':>15s} {'pm':>13s} {'last':>13s} {'UGF MHz':>13s} {'rhp':>4s}")
    print(f"{'':26s} {'hand':>7s} {'bench':>7s} {'hand':>6s} {'bench':>6s} {'hand':>6s} {'bench':>6s} "
          f"{'hand':>6s} {'bench':>6s}")
    worst_gm, worst_pm, missed = 0.0, 0.0, 0
    for design, text in designs.items():
        for name in CORNERS:
            tables = handmodel.Tables(corners[name], TABLES)
            point = handmodel.folded_cascode(tables, text)
            for c_load in LOADS:
                hand = handmodel.cmfb_loop(tables, text, c_load, operating_point=point)
                folder = RUNS / f"{design.replace(', ', '_').replace(' ', '')}_{name}_{c_load * 1e12:g}p"
                simulated = cmfb_loop_hand.bench(corners[name], text, c_load, folder)
                print(line(design, name, c_load, hand, simulated))
                worst_gm = max(worst_gm, abs(hand["gm_db"] - simulated["gm_db"]))
                if not crosses_again(simulated):
                    worst_pm = max(worst_pm, abs(hand["pm_deg"] - simulated["pm_deg"]))
                missed += crosses_again(hand) != crosses_again(simulated)
    print(f"# largest difference: {worst_gm:.2f} dB of gain margin, {worst_pm:.1f} deg of phase margin where the "
          f"bench has one crossing; {missed} cases where only one of the two finds a second crossing")

    # the adopted design's MiM swept at tt
    print("# the adopted design at tt with its MiM side swept: gain margin, margin over the crossings and the "
          "last crossing, then the poles in the right half plane of the broken loop and of the closed loop by hand")
    tables = handmodel.Tables(corners["tt"], TABLES)
    point = handmodel.folded_cascode(tables, designs["adopted"])
    for c_load, sides in SWEEP_SIDES.items():
        for side in sides:
            text = cmfb_loop_hand.with_side(designs["adopted"], side)
            hand = handmodel.cmfb_loop(tables, text, c_load, operating_point=point)
            simulated = cmfb_loop_hand.bench(corners["tt"], text, c_load, RUNS / f"sweep_{c_load * 1e12:g}p_{side:g}")
            print(f"{c_load * 1e12:3.0f} pF, {side:5.2f} um ({tables.passives.capacitance(side, side) * 1e12:.3f} pF): "
                  f"gm {hand['gm_db']:7.2f} {simulated['gm_db']:7.2f} pm {hand['pm_deg']:6.1f} "
                  f"{simulated['pm_deg']:6.1f} last {hand['last_ugf_hz'] / 1e6:6.2f} {simulated['last_ugf_hz'] / 1e6:6.2f}"
                  f" rhp {hand['unstable_poles']} {hand['closed_unstable_poles']}")

    # what the drain's share of the channel charge is worth
    print("# the hand model without the transit term (reciprocal gate capacitance only), 1 pF")
    for design, name in NODAL_CASES:
        tables = handmodel.Tables(corners[name], TABLES)
        hand = without_transit(tables, designs[design], 1e-12)
        print(f"{design:13s} {name:8s}   1 gm {hand['gm_db']:7.2f} pm {hand['pm_deg']:6.1f}")

    # the same half circuit on ngspice's own operating point
    print("# the half circuit on ngspice's .op values at 1 pF: stamped as the hand model does, and with BSIM's "
          "whole charge matrix, overlaps and junctions")
    for design, name in NODAL_CASES:
        tables = handmodel.Tables(corners[name], TABLES)
        text = designs[design]
        folder = RUNS / f"op_{design.replace(', ', '_').replace(' ', '')}_{name}"
        values = operating_values(corners[name], text, 1e-12, folder)
        for whole, label in ((False, "hand stamping"), (True, "whole matrix")):
            figures = handmodel.cmfb_figures(operating_circuit(tables, text, 1e-12, values, whole))
            print(f"{design:13s} {name:8s}   1 {label:13s} gm {figures['gm_db']:7.2f} pm {figures['pm_deg']:6.1f}")
        share = [values[key]["cdg"] / (values[key]["cgs"] + values[key]["cgd"]) for key in values]
        print(f"{'':26s} BSIM's cdg over cgs + cgd, {min(share):.2f} to {max(share):.2f} over the "
              f"{len(share)} devices (the model takes {handmodel.DRAIN_SHARE:g})")


if __name__ == "__main__":
    main()
