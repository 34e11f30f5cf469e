"""The delay line's DC path element: its bench at a corner, its n-well leakage and its window."""
import math
from dataclasses import dataclass
from pathlib import Path

from . import char, kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dc_path.sp"
SIZES = ROOT / "design" / "delay_line" / "dc_path.toml"
LIMITS = ROOT / "signoff" / "delay_line.limits.toml"
FIGURES = ("r_gohm", "fund_pa", "hd3_pa", "hd5_pa", "rectified_pa")
POINTS = 64  # phase points of the bench's sweep
DUT = "xdut a b dc_path"

# window: R at the hot corners for the six sections' THD, leakage times R for the gate's offset
R_MIN_GOHM = 1.0
R_CORNERS = ("ss", "ff_hot")
LEAK_R_MAX_MV = 1.0
LEAK_CORNERS = ("ff_hot",)

# The combined kit's n-well diode, whose IV parameters are those of the kit's p-substrate to
# n-well parasitic (ps2nw), stands for the well that the midpoint ties to.
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
WELL_MIN_WIDTH = 0.84  # um, the narrowest n-well
WELL_ENCLOSURE = 0.18  # um of n-well round the P+ diffusion
CONTACTED_DIFFUSION = 0.6  # um along the strip for each of A, the midpoint and B


class DcPathError(ValueError):
    pass


# DECKS

def deck(netlist_text, corner, bench=BENCH, dut=None):
    """The bench at a corner without mismatch, with the element's netlist; dut replaces its instance line."""
    title, rest = Path(bench).read_text().split("\n", 1)
    if dut is not None:
        if rest.count(DUT + "\n") != 1:
            raise DcPathError(f"{bench} has no instance line '{DUT}' to replace")
        rest = rest.replace(DUT + "\n", dut + "\n")
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", netlist_text, rest])


@dataclass(frozen=True)
class Well:
    area_um2: float
    perimeter_um: float


def well(sizes_data):
    """The n-well of the element drawn as one strip: A, gate, midpoint, gate, B, with the well tap butted to the midpoint.

    An estimate until the layout is drawn.
    """
    size = sizes_data["device"]["mr"]
    length = 2 * size["l"] + 3 * CONTACTED_DIFFUSION + 2 * WELL_ENCLOSURE
    width = max(WELL_MIN_WIDTH, size["w"] + 2 * WELL_ENCLOSURE)
    return Well(length * width, 2 * (length + width))


def with_well(netlist_text, found_well):
    """The element as a subcircuit dc_path_well A B SUB, with its n-well junction from the midpoint to SUB."""
    head, tail = ".subckt dc_path A B\n", ".ends dc_path"
    if netlist_text.count(head) != 1 or netlist_text.count(tail) != 1:
        raise DcPathError("the netlist holds no single subcircuit dc_path A B")
    diode = (f"xwell SUB mid {WELL_MODEL} area={found_well.area_um2:.6g} "
             f"perim={found_well.perimeter_um:.6g}")
    text = netlist_text.replace(head, ".subckt dc_path_well A B SUB\n")
    return text.replace(tail, f"{diode}\n.ends dc_path_well")


def offset_deck(netlist_text, corner, found_well, vcm=0.5):
    """B held at VCM, A left to the element alone as a section's gate is; the gate's offset and the well's current."""
    return "\n".join([
        "* dc_path offset: the gate behind the element, with the n-well junction of its midpoint",
        *corner.library_lines(), f".temp {corner.temp:g}", with_well(netlist_text, found_well),
        f"vb b 0 {vcm:g}", "vsub sub 0 0", "xdut a b sub dc_path_well",
        ".option gmin=1e-18 abstol=1e-18",
        ".control", "op",
        "let offset_mv = (v(b) - v(a))*1e3", "let leak_pa = i(vsub)*1e12",
        "echo offset_mv = $&offset_mv", "echo leak_pa = $&leak_pa",
        ".endc", ".end"]) + "\n"


# FIGURES

def figures(log, source="dc_path"):
    """The bench's figures (FIGURES) from its log; a missing, garbled or implausible figure fails."""
    found = spice.Run(Path(source), log).figures([*FIGURES, "points"])
    for name, value in found.items():
        if not math.isfinite(value):
            raise DcPathError(f"{source}: {name} = {value} is not a number")
    if found["points"] != POINTS:
        raise DcPathError(f"{source}: the phase sweep holds {found['points']:g} points, not {POINTS}")
    if not found["r_gohm"] > 0:
        raise DcPathError(f"{source}: r_gohm = {found['r_gohm']:g} is not a resistance")
    return {name: found[name] for name in FIGURES}


def offset_figures(log, source="dc_path offset"):
    found = spice.Run(Path(source), log).figures(["offset_mv", "leak_pa"])
    for name, value in found.items():
        if not math.isfinite(value):
            raise DcPathError(f"{source}: {name} = {value} is not a number")
    return found


# RUNS

def bench(corner, folder, netlist_text, found_well=None):
    """The bench's figures at a corner; with found_well, on the element with its n-well junction to ground."""
    if found_well is None:
        text = deck(netlist_text, corner)
    else:
        text = deck(with_well(netlist_text, found_well), corner, dut="xdut a b 0 dc_path_well")
    return figures(spice.run(text, folder, "dc_path.sp").log, f"dc_path at {corner.name}")


def offset(corner, folder, netlist_text, found_well):
    run = spice.run(offset_deck(netlist_text, corner, found_well), folder, "dc_path_offset.sp")
    return offset_figures(run.log, f"dc_path offset at {corner.name}")


# HAND

def hand_r_gohm(table, w, l, vds=0.15):
    """R at zero bias from one half's subthreshold current at Vgs = 0.

    With gate, well and source at the midpoint, a half's current is I_F (1 - exp(-Vds/UT)), so it
    conducts I_F / UT at zero bias, I_F being its current at Vgs = 0 once Vds passes a few UT. The
    two halves are in series.
    """
    current = table.at(w=w, l=l, vds=vds, vsb=0.0, vgs=0.0)["id_w"] * w
    return 2 * char.thermal_voltage(table.temp) / current / 1e9


# WINDOW

def misses(results):
    """The window's misses, one line each, from {corner: {"r_gohm": ..., "leak_r_mv": ...}}."""
    found = []
    for name in R_CORNERS:
        if name not in results:
            raise DcPathError(f"no figures at {name}, where the window holds R")
        if not results[name]["r_gohm"] >= R_MIN_GOHM:
            found.append(f"R {results[name]['r_gohm']:.3g} GOhm under {R_MIN_GOHM:g} GOhm at {name}")
    for name in LEAK_CORNERS:
        if name not in results:
            raise DcPathError(f"no figures at {name}, where the window holds leakage times R")
        if not results[name]["leak_r_mv"] < LEAK_R_MAX_MV:
            found.append(f"leakage times R {results[name]['leak_r_mv']:.3g} mV not under {LEAK_R_MAX_MV:g} mV at {name}")
    return found


def corners():
    return kit.corners(LIMITS)


def render(sizes=SIZES):
    data = netlist.read_sizes(sizes)
    if data["topology"] != "dc-path":
        raise DcPathError(f"{sizes} is of topology {data['topology']}, not dc-path")
    return data, netlist.render(data)
