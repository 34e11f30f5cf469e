#!/usr/bin/env python3
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import copy  # noqa: E402
import statistics  # noqa: E402

from keigm import dc_path, lookup, netlist, spice  # noqa: E402

TABLES = ROOT / "build/char"
RUNS = ROOT / "build/studies/dc_path"
OUT = ROOT / "studies/dc_path.txt"
GATE_PF = 1.15  # a section's gate node, C_in + C_f + C_gate
LENGTHS = (10, 11, 12, 13, 14)  # um, the choice of L at ff_hot
SAMPLES = range(1, 31)  # mismatch seeds
PROBE = "m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt"  # the half that blocks when B is above A


def hand(corner, size):
    """R by hand from the LVT PMOS table at this corner, or None where make char-ci wrote none."""
    try:
        table = lookup.load("pfet_01v8_lvt", corner, TABLES)
    except lookup.TableError:
        return None
    return dc_path.hand_r_gohm(table, size["w"], size["l"])


def probe_deck(text, corner, volts=0.1):
    """The bench's circuit at an operating point with volts across the element; the blocking half's channel and drain junction currents."""
    circuit, _ = spice.split_bench(dc_path.deck(text, corner))
    circuit = circuit.rstrip().removesuffix(".end")
    return circuit + "\n".join([
        ".control", f"alter vstep dc={volts:g}", "op",
        f"let channel_fa = abs(@{PROBE}[id])*1e15", f"let junction_fa = abs(@{PROBE}[ibd])*1e15",
        "echo channel_fa = $&channel_fa", "echo junction_fa = $&junction_fa", ".endc", ".end"]) + "\n"


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    sizes, text = dc_path.render()
    size = sizes["device"]["mr"]
    found_well = dc_path.well(sizes)
    lines = [
        f"# Output of studies/dc_path.py at commit {commit}, started {started}: benches/dc_path.sp through "
        f"keigm.spice at every locked corner of signoff/delay_line.limits.toml, nominal unless a line names mismatch samples, one ngspice at a time.",
        f"# Element: design/delay_line/dc_path.toml, two pfet_01v8_lvt of W {size['w']:g} um, L {size['l']:g} um "
        f"in anti-series, gates and well at the midpoint.",
        f"# Well: {dc_path.WELL_MODEL} of {found_well.area_um2:.1f} um2 and {found_well.perimeter_um:.1f} um "
        f"from the midpoint to ground (keigm.dc_path.well, an estimate until the layout is drawn).",
        "# R (GOhm) at zero bias, fundamental, third- and fifth-harmonic and rectified current (pA) at +-0.125 V, the same "
        "with the well, the well's current (pA), leakage times R (mV), the gate's offset behind the element "
        f"(mV), the gate's time constant with {GATE_PF:g} pF (ms) and R by hand from the tables of build/char (GOhm).",
        f"{'corner':8s} {'R':>9s} {'fund':>9s} {'hd3':>9s} {'hd5':>9s} {'rect':>10s} {'R_well':>9s} {'rect_well':>10s} "
        f"{'leak':>7s} {'leak_R':>8s} {'offset':>8s} {'tau':>10s} {'R_hand':>9s}",
    ]
    results, well_pa = {}, {}
    for name, corner in dc_path.corners().items():
        plain = dc_path.bench(corner, RUNS / name, text)
        welled = dc_path.bench(corner, RUNS / f"{name}_well", text, found_well)
        gate = dc_path.offset(corner, RUNS / f"{name}_offset", text, found_well)
        leak_r_mv = gate["leak_pa"] * plain["r_gohm"]
        results[name] = {"r_gohm": plain["r_gohm"], "leak_r_mv": leak_r_mv}
        well_pa[name] = gate["leak_pa"]
        by_hand = hand(name, size)
        lines.append(
            f"{name:8s} {plain['r_gohm']:9.4g} {plain['fund_pa']:9.4g} {plain['hd3_pa']:9.4g} {plain['hd5_pa']:9.4g} "
            f"{plain['rectified_pa']:10.2e} {welled['r_gohm']:9.4g} {welled['rectified_pa']:10.2e} "
            f"{gate['leak_pa']:7.3g} {leak_r_mv:8.3g} {gate['offset_mv']:8.3g} "
            f"{plain['r_gohm'] * GATE_PF:10.4g} {'-' if by_hand is None else f'{by_hand:.4g}':>9s}")
        print(lines[-1], flush=True)

    # choice of L at ff_hot
    lines.append("# choice of L at ff_hot: L (um), R (GOhm), well current (pA), leakage times R (mV)")
    ff_hot = dc_path.corners()["ff_hot"]
    for length in LENGTHS:
        other = copy.deepcopy(sizes)
        other["device"]["mr"]["l"] = length
        other_text = netlist.render(other)
        plain = dc_path.bench(ff_hot, RUNS / f"length_{length}", other_text)
        gate = dc_path.offset(ff_hot, RUNS / f"length_{length}_offset", other_text, dc_path.well(other))
        lines.append(f"L {length:4.1f} {plain['r_gohm']:9.4g} {gate['leak_pa']:7.3g} {gate['leak_pa'] * plain['r_gohm']:8.3g}")

    # mismatch where the window holds R
    lines.append(f"# {len(SAMPLES)} mismatch samples (seeds {SAMPLES[0]} to {SAMPLES[-1]}): least, mean and greatest R "
                 "(GOhm), sigma over mean, greatest leakage times R with the nominal well current (mV)")
    for name in dc_path.R_CORNERS:
        corner = dc_path.corners()[name]
        title, rest = dc_path.BENCH.read_text().split("\n", 1)
        # The rndseed of .spiceinit leaves ngspice-45's draw of the kit's mismatch parameters
        # changing from run to run, so each deck carries its seed as an option as well.
        values = []
        for seed in SAMPLES:
            deck = "\n".join([title, *corner.library_lines(mismatch=True), f".temp {corner.temp:g}", text,
                              f".option seed={seed}", rest])
            run = spice.run(deck, RUNS / f"mismatch_{name}", seed=seed)
            values.append(dc_path.figures(run.log)["r_gohm"])
        mean = statistics.mean(values)
        lines.append(f"{name:8s} {min(values):9.4g} {mean:9.4g} {max(values):9.4g} "
                     f"{statistics.stdev(values) / mean:7.3f} {max(values) * well_pa[name]:8.3g}")

    # what holds R at the cold corners
    lines.append("# 0.1 V across the element: channel and drain junction current of the blocking half xma (fA)")
    for name in ("ss_cold", "ff_hot"):
        found = spice.run(probe_deck(text, dc_path.corners()[name]), RUNS / f"probe_{name}", "probe.sp").figures(
            ["channel_fa", "junction_fa"])
        lines.append(f"{name:8s} channel {found['channel_fa']:.3g} junction {found['junction_fa']:.3g}")

    missed = dc_path.misses(results)
    lines.append(f"# window: R at least {dc_path.R_MIN_GOHM:g} GOhm at {', '.join(dc_path.R_CORNERS)}, leakage "
                 f"times R under {dc_path.LEAK_R_MAX_MV:g} mV at {', '.join(dc_path.LEAK_CORNERS)}: "
                 + ("held" if not missed else "missed, " + "; ".join(missed)))
    worst = max(results, key=lambda name: results[name]["leak_r_mv"])
    lines.append(f"# largest leakage times R over every corner: {results[worst]['leak_r_mv']:.3g} mV at {worst}")
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-len(LENGTHS) - 9:]))


if __name__ == "__main__":
    main()
