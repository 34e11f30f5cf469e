#!/usr/bin/env python3
"""Operating point of the rendered gmc_cell in unity feedback, at one locked corner."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keigm import kit  # noqa: E402

DEVICES = [  # instance, model; the first finger of a device drawn in several
    ("xm1", "nfet_03v3_nvt"), ("xmt", "nfet_01v8_lvt"), ("xm3", "pfet_01v8_lvt"), ("xm5", "pfet_01v8_lvt"),
    ("xm7", "nfet_01v8_lvt"), ("xm9", "nfet_01v8_lvt"), ("xmb1", "nfet_01v8_lvt"), ("xmp2", "pfet_01v8_lvt"),
    ("xca1", "nfet_03v3_nvt"), ("xla", "pfet_01v8_lvt"), ("xsb", "nfet_01v8_lvt"), ("xnb", "nfet_01v8_lvt"),
    ("xkb", "pfet_01v8_lvt"),
]
NODES = "outp x fp sn tail nbt bp bpc bnc ca cb ta1 su".split()

corner = kit.corners()[sys.argv[1] if len(sys.argv) > 1 else "tt"]
netlist = ROOT / "build/gmc_cell/gmc_cell.spice"
if not netlist.is_file():
    sys.exit(f"{netlist} is missing: run keigm netlist first")

names = {line.split()[0] for line in netlist.read_text().splitlines() if line.lower().startswith("x")}
instances = []
for base, model in DEVICES:
    instance = f"{base}_1" if f"{base}_1" in names else base
    if instance not in names:
        sys.exit(f"{netlist} has no {base}")
    instances.append((instance, model))

lines = [f"* operating point at {corner.name}", *corner.library_lines(), f".temp {corner.temp}", f".include {netlist}",
         f"vdd vdda 0 {corner.vdd}", "vcm vcm 0 0.5", "xdut outn outp outp outn outp outn vcm vdda 0 gmc_cell",
         ".control", "op", "print -i(vdd) " + " ".join(f"v(outp)" if n == "outp" else f"v(xdut.{n})" for n in NODES)]
for instance, model in instances:
    lines.append("print " + " ".join(f"@m.xdut.{instance}.msky130_fd_pr__{model}[{q}]" for q in ("id", "gm", "gds", "vds", "vdsat")))
lines += [".endc", ".end"]

with tempfile.TemporaryDirectory() as folder:
    deck = Path(folder) / "op.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
if re.search(r"^\s*error\b", out, re.M | re.I) or "-i(vdd)" not in out:
    sys.exit("ngspice failed:\n" + out[-2000:])

print(f"== {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}")
found = {}
for line in out.splitlines():
    match = re.match(r"@m\.xdut\.(\w+)\.\S+\[(\w+)\] = (\S+)", line)
    if match:
        found.setdefault(match[1], {})[match[2]] = float(match[3])
    elif re.match(r"(-i|v)\(", line):
        print(line.replace("xdut.", ""))
missing = [instance for instance, _ in instances if instance not in found]
if missing:
    sys.exit(f"ngspice printed nothing for {', '.join(missing)}")
for instance, q in found.items():
    print(f"{instance:8s} id {q['id'] * 1e6:7.3f} uA  gm {q['gm'] * 1e6:7.2f} uS  gm/id {q['gm'] / q['id']:5.1f}"
          f"  gds {q['gds'] * 1e9:7.1f} nS  vds {q['vds']:6.3f}  vdsat {q['vdsat']:6.3f}")
