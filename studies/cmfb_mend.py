#!/usr/bin/env python3
import argparse
import copy
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import cmfb_loop_hand  # noqa: E402
from keigm import handmodel, kit, netlist, spice  # noqa: E402

SIZES = ROOT / "design/gmc_cell/sizes.toml"
TABLES = ROOT / "build/char"
RUNS = ROOT / "build/studies/cmfb_mend"
CORNERS = ("tt", "ss_cold", "ff_hot")
HEADROOM = 0.1  # V of Vds - Vdsat held on every CMFB device
BEFORE = {"sa": {"w": 3.24, "l": 6.0}, "sb": {"w": 3.24, "l": 6.0}, "rda": {"l": 20.77}, "rdb": {"l": 20.77},
          "cca": {"w": 13.99, "l": 13.99}, "ccb": {"w": 13.99, "l": 13.99}}
AFTER = {"sa": {"w": 4.0, "l": 10.0}, "sb": {"w": 4.0, "l": 10.0}, "rda": {"l": 22.5}, "rdb": {"l": 22.5},
         "cca": {"w": 13.25, "l": 13.25}, "ccb": {"w": 13.25, "l": 13.25}}
STEPS = (("sa", "sb"), ("cca", "ccb"), ("rda", "rdb"))  # the change made one pair of devices at a time


def steps():
    """The designs from before to after, one pair of devices changed at each step."""
    designs, changes = {"before": dict(BEFORE)}, dict(BEFORE)
    for pair in STEPS:
        changes.update({key: AFTER[key] for key in pair})
        designs["+ " + ", ".join(pair)] = dict(changes)
    designs["after"] = designs.pop(list(designs)[-1])
    return designs


DESIGNS = steps()
# the CMFB cascodes and sinks by their gate and the two nodes of their channel
ROLES = {"na": ("bnc", {"xd", "na"}), "nb": ("bnc", {"x", "nb"}), "sa": ("xd", {"na", "vssa"}),
         "sb": ("xd", {"nb", "vssa"})}
QUANTITIES = ("vds", "vdsat", "id")


def design(sizes, changes):
    """The sizes with each listed device's fields replaced."""
    changed = copy.deepcopy(sizes)
    for key, fields in changes.items():
        if key not in changed["device"]:
            raise ValueError(f"the sizes have no device {key}")
        changed["device"][key] = {**changed["device"][key], **fields}
    return changed


def hand_line(name, corner, op, loop):
    head = {key: margin for key, margin, _ in op.headroom}
    return (f"{name:11s} {corner:8s} {loop['gm_db']:6.2f} {loop['pm_deg']:6.1f} {loop['ugf_hz'] / 1e6:5.2f} "
            f"{loop['last_ugf_hz'] / 1e6:5.2f} {loop['mirror_pole_hz'] / 1e6:6.2f} {loop['pair_estimate_hz'] / 1e6:5.2f} "
            f"{loop['pair_q_estimate']:4.2f} {op.figures['ugf_mhz']:5.2f} {op.figures['total_ua']:5.2f} "
            + " ".join(f"{head[key]:5.3f}" for key in ROLES))


# THE CMFB DEVICES IN A NETLIST AND THEIR OPERATING POINT

def find_devices(netlist_text):
    """Instance and model of one finger of each CMFB cascode and sink, found by its gate and channel nodes.

    Magic's extraction names devices X0, X1 and may write drain and source either way round, so
    the nodes decide; the rendered netlist's names (xna, xsa_1) are found the same way.
    """
    found = {}
    for instance, nodes, model, _ in netlist.devices(netlist_text):
        if len(nodes) != 4 or "fet" not in model:
            continue
        drain, gate, source, _ = (node.lower() for node in nodes)
        for role, (role_gate, ends) in ROLES.items():
            if gate == role_gate and {drain, source} == ends and role not in found:
                found[role] = (instance.lower(), model.split("__")[-1])
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise ValueError(f"the netlist has no device for {', '.join(missing)}")
    return found


def op_deck(corner, netlist_path, devices):
    """benches/op.sp at one corner without mismatch, printing each device's Vds, Vdsat and Id."""
    bench = (ROOT / "benches/op.sp").read_text().splitlines()
    control = bench.index(".control")
    lines = [bench[0], *corner.library_lines(), f".temp {corner.temp:g}", f".include {netlist_path}",
             *(line if not line.startswith(".param vdd=") else f".param vdd={corner.vdd:g} cload=1p"
               for line in bench[1:control]),
             ".control", "op"]
    for role, (instance, model) in devices.items():
        for quantity in QUANTITIES:
            lines.append(f"let v = @m.xdut.{instance}.msky130_fd_pr__{model}[{quantity}]")
            lines.append(f"echo {role}_{quantity} = $&v")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def headrooms(figures):
    """Vds - Vdsat of every role from the figures of op_deck; the sign of Vds follows the drain as written."""
    result = {}
    for role in ROLES:
        try:
            vds, vdsat = figures[f"{role}_vds"], figures[f"{role}_vdsat"]
        except KeyError:
            raise ValueError(f"the operating point prints no Vds or Vdsat for {role}") from None
        if not vdsat > 0:
            raise ValueError(f"{role}: Vdsat of {vdsat} V is no saturation voltage")
        result[role] = (abs(vds), vdsat, abs(vds) - vdsat)
    return result


def short_of(found, limit=HEADROOM):
    """Roles whose Vds - Vdsat lies under the limit."""
    return [role for role, (_, _, margin) in found.items() if margin < limit]


def operating_point(corner, netlist_path, folder):
    netlist_path = Path(netlist_path).resolve()
    devices = find_devices(netlist_path.read_text())
    figures = spice.run(op_deck(corner, netlist_path, devices), folder).figures(
        [f"{role}_{quantity}" for role in ROLES for quantity in QUANTITIES])
    return devices, headrooms(figures), figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", help="extracted netlist of the mended cell, as signoff sim writes it")
    arguments = parser.parse_args()
    for path in (SIZES, TABLES / "nfet_01v8_lvt/ff_hot.npz"):
        if not path.is_file():
            sys.exit(f"{path} is missing; run make char-ci first")
    if arguments.extracted and not Path(arguments.extracted).is_file():
        sys.exit(f"{arguments.extracted} is missing")
    corners = kit.corners()
    sizes = netlist.read_sizes(SIZES)
    texts = {name: netlist.render(design(sizes, changes)) for name, changes in DESIGNS.items()}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"# Output of studies/cmfb_mend.py at commit {commit}, started {started}: keigm.handmodel on the tables "
          f"of build/char, then benches/cmfb_loop.sp and benches/op.sp through keigm.spice, nominal, 1 pF per output.")
    for label, changes in (("before", BEFORE), ("after", AFTER)):
        print(f"# {label}: xsa, xsb {changes['sa']['w']:g} / {changes['sa']['l']:g} um, MiM {changes['cca']['w']:g} um "
              f"a side, xrda, xrdb {changes['rda']['l']:g} um; the rows between add one pair of devices at a time")

    # hand model
    print("# hand model: CMFB gain margin (dB), phase margin over both crossings (deg), first and last crossing "
          "(MHz), mirror pole at xd (MHz), pair of X, nb and the outputs (MHz, Q), differential UGF (MHz), "
          "current (uA), Vds - Vdsat (V)")
    print(f"{'design':11s} {'corner':8s} {'gm':>6s} {'pm':>6s} {'ugf':>5s} {'last':>5s} {'mirror':>6s} "
          f"{'pair':>5s} {'Q':>4s} {'UGF':>5s} {'I':>5s} " + " ".join(f"{role:>5s}" for role in ROLES))
    missed = []
    for name in CORNERS:
        tables = handmodel.Tables(corners[name], TABLES)
        for label, text in texts.items():
            op = handmodel.folded_cascode(tables, text)
            loop = handmodel.cmfb_loop(tables, text, 1e-12, operating_point=op)
            print(hand_line(label, name, op, loop))
            if label == "after":
                missed += [f"{key} {margin:.3f} V at {name}" for key, margin, limit in op.headroom
                           if limit is not None and margin < limit]
    print(f"# after, CMFB devices under {HEADROOM:g} V by hand: {', '.join(missed) or 'none'}")

    # the same loop on ngspice
    print("# benches/cmfb_loop.sp on the nominal schematic: gain margin (dB), phase margin (deg), first and last "
          "crossing (MHz)")
    for name in CORNERS:
        for label in ("before", "after"):
            figures = cmfb_loop_hand.bench(corners[name], texts[label], 1e-12,
                                           RUNS / f"loop_{label}_{name}")
            print(f"{label:11s} {name:8s} {figures['gm_db']:6.2f} {figures['pm_deg']:6.1f} "
                  f"{figures['ugf_hz'] / 1e6:5.2f} {figures['last_ugf_hz'] / 1e6:5.2f}")

    # operating point at ff_hot, where the cascode xna has least headroom by hand
    print("# benches/op.sp at ff_hot without mismatch: |Vds|, Vdsat (BSIM's, @m[vdsat]) and their difference (V) "
          "of one finger of each device")
    netlists = {}
    for label in ("before", "after"):
        path = RUNS / f"{label}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[label])
        netlists[f"{label}, schematic"] = path
    if arguments.extracted:
        netlists["after, extracted"] = Path(arguments.extracted).resolve()
    for label, path in netlists.items():
        devices, found, _ = operating_point(corners["ff_hot"], path, RUNS / f"op_{label.replace(', ', '_')}")
        print(f"{label:19s} " + "  ".join(f"{role} ({devices[role][0]}) {vds:.3f} {vdsat:.3f} {margin:.3f}"
                                          for role, (vds, vdsat, margin) in found.items())
              + f"  under {HEADROOM:g} V: {', '.join(short_of(found)) or 'none'}")


if __name__ == "__main__":
    main()
