import shutil
import subprocess
from pathlib import Path

CELL = "gmc_cell"
SOURCE = Path(__file__).resolve().parents[2] / "views"
OPENVAF_SECONDS = 120  # the model compiles in well under a second


class ViewsError(Exception):
    pass


def compile_model(source, osdi):
    """The Verilog-A model compiled by OpenVAF to an OSDI file for ngspice."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ViewsError("openvaf is not on PATH")
    osdi = Path(osdi)
    osdi.parent.mkdir(parents=True, exist_ok=True)
    if osdi.exists():
        osdi.unlink()
    try:
        done = subprocess.run([openvaf, "-o", str(osdi), str(source)], capture_output=True, text=True,
                              errors="replace", timeout=OPENVAF_SECONDS)
    except subprocess.TimeoutExpired:
        raise ViewsError(f"openvaf did not finish {source} in {OPENVAF_SECONDS} s") from None
    if done.returncode != 0 or not osdi.is_file():
        lines = (done.stderr or done.stdout).strip().splitlines()
        raise ViewsError(f"openvaf on {source} exited {done.returncode}: {lines[-1] if lines else 'no message'}")
    return osdi


def build(build_dir, out_dir=None):
    """The symbol, testbench, LEF and model parameters of a built cell, and the OSDI file of the model."""
    from . import lef, model, symbol
    build_dir = Path(build_dir)
    out_dir = Path(out_dir) if out_dir else build_dir / "views"
    netlist = build_dir / f"{CELL}.spice"
    if not netlist.is_file():
        raise ViewsError(f"{netlist} is missing; run make netlist first")
    written = {}

    # symbol and testbench, held to the netlist's port order through xschem's netlist of the testbench
    written["symbol"] = symbol.write_symbol(netlist, out_dir / f"{CELL}.sym")
    written["testbench"] = symbol.write_testbench(out_dir / f"{CELL}_tb.sch")
    tb_netlist = symbol.netlist_testbench(written["testbench"], out_dir / "tb")
    symbol.check_instance(tb_netlist.read_text(), symbol.subckt_ports(netlist))

    # abstract
    written["lef"] = out_dir / f"{CELL}.lef"
    lef.write_lef(build_dir, written["lef"])

    # model
    written["parameters"] = out_dir / f"{CELL}_params.spice"
    model.write_params(netlist, written["parameters"])
    written["osdi"] = compile_model(SOURCE / f"{CELL}.va", out_dir / f"{CELL}.osdi")
    return written
