import math
import re
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from . import kit, lookup, netlist

BOLTZMANN = 1.380649e-23
# Channel thermal noise over 4kT gm of each device model, read from the kit's BSIM4 at tt
# (studies/noise_split.py); the long-channel 2/3 puts the native pair and the sinks at half.
GAMMA = {"nfet_03v3_nvt": 1.3, "nfet_01v8_lvt": 1.65, "pfet_01v8_lvt": 0.8}
CMFB_HEADROOM = 0.1  # V of Vds - Vdsat on every CMFB device at ss_cold
ITERATIONS = 60
STARTUP_NODE = 0.02  # V at su once the core runs


class HandModelError(ValueError):
    pass


# DEVICES AND POINTS

@dataclass(frozen=True)
class Fet:
    key: str
    model: str  # short kit name
    w: float  # one finger
    nf: int
    l: float

    @property
    def area(self):
        return self.w * self.nf * self.l


@dataclass
class Point:
    fet: Fet
    id: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmb: float
    cgg: float  # overlap included
    cov: float
    vdsat: float
    cgs: float  # intrinsic
    cgd: float

    @property
    def headroom(self):
        return self.vds - self.vdsat

    @property
    def gm_id(self):
        return self.gm / self.id


class Tables:
    """The tables of one corner, read as keigm char wrote them."""

    def __init__(self, corner, root=lookup.TABLES, swap=None):
        self.corner = corner
        self.root = root
        self.swap = swap or {}
        self._tables = {}
        self.passives = lookup.load_passives(corner.name, root)

    def table(self, model):
        model = self.swap.get(model, model)
        if model not in self._tables:
            self._tables[model] = lookup.load(model, self.corner.name, self.root)
        return self._tables[model]


def _point(tables, fet, values, vds, vsb):
    fingers = fet.nf
    return Point(fet, values["id_w"] * fet.w * fingers, values["vgs"], vds, vsb,
                 values["gm_id"] * values["id_w"] * fet.w * fingers, values["gds_w"] * fet.w * fingers,
                 values["gmb_gm"] * values["gm_id"] * values["id_w"] * fet.w * fingers,
                 values["cgg_w"] * fet.w * fingers, values["cov_w"] * fet.w * fingers, values["vdsat"],
                 values["cgs_w"] * fet.w * fingers, values["cgd_w"] * fet.w * fingers)


def by_current(tables, fet, current, vds, vsb=0.0):
    if current <= 0:
        raise HandModelError(f"{fet.key}: no current ({current:g} A)")
    values = tables.table(fet.model).at(w=fet.w, l=fet.l, vds=vds, vsb=vsb, id_w=current / (fet.w * fet.nf))
    return _point(tables, fet, values, vds, vsb)


def by_vgs(tables, fet, vgs, vds, vsb=0.0):
    values = tables.table(fet.model).at(w=fet.w, l=fet.l, vds=vds, vsb=vsb, vgs=vgs)
    return _point(tables, fet, values, vds, vsb)


def diode(tables, fet, current, vsb=0.0):
    """A diode-connected device: Vds = Vgs, found by iteration."""
    vds = 0.5
    for _ in range(ITERATIONS):
        point = by_current(tables, fet, current, vds, vsb)
        if abs(point.vgs - vds) < 1e-6:
            return point
        vds = point.vgs
    raise HandModelError(f"{fet.key}: the diode voltage does not settle")


def settle(update, start, what, tolerance=1e-6):
    """Fixed-point iteration of one node voltage."""
    value = start
    for _ in range(ITERATIONS):
        new = update(value)
        if abs(new - value) < tolerance:
            return new
        value = 0.5 * (value + new)
    raise HandModelError(f"{what} does not settle")


def bisect(function, low, high, what, tolerance=1e-12):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise HandModelError(f"{what}: no solution between {low:g} and {high:g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


def parallel(*conductances):
    return sum(conductances)


def single_pole(gain, pole_hz, frequency):
    """A(f) = A0 / (1 + j f / f_pole), the one-pole response of the thesis's first stage."""
    return gain / (1 + 1j * frequency / pole_hz)


# TWO-STAGE OTA

def two_stage(tables, fets, i_ref, vdd, vcm, c_comp, c_load):
    """Hand figures of the two-stage class-A OTA in unity feedback.

    The thesis (The floating-gate MOS transistor as non-volatile memory in analog circuits,
    chapter 3, sections 3.4.2 to 3.4.4) gives the first-stage gain gm1/(gds2 + gds4), the
    second-stage gain gm6/(gds6 + gds7) and the single pole (gds2 + gds4)/Cp of the first
    stage. Roles: M1, M2 NMOS pair, M3 (diode) and M4 PMOS mirror, M5 tail, M6 PMOS common
    source, M7 NMOS sink, M8 NMOS reference diode fed with i_ref.
    """
    m8 = diode(tables, fets["m8"], i_ref)

    # the output sits at vcm in unity feedback, and M6 must carry what M7 sinks
    m7 = by_vgs(tables, fets["m7"], m8.vgs, vcm)
    m6 = by_current(tables, fets["m6"], m7.id, vdd - vcm)
    out1 = vdd - m6.vgs

    def tail_update(tail):
        i5 = by_vgs(tables, fets["m5"], m8.vgs, tail).id
        return vcm - by_current(tables, fets["m1"], i5 / 2, out1 - tail, tail).vgs

    tail = settle(tail_update, 0.2, "the pair's source")
    m5 = by_vgs(tables, fets["m5"], m8.vgs, tail)
    i1 = m5.id / 2
    m1 = by_current(tables, fets["m1"], i1, out1 - tail, tail)
    m2 = m1
    m3 = diode(tables, fets["m3"], i1)
    m4 = by_current(tables, fets["m4"], i1, vdd - out1)
    av1 = m1.gm / parallel(m2.gds, m4.gds)
    av2 = m6.gm / parallel(m6.gds, m7.gds)
    # first-stage node: M6 gate, M4 and M2 drains, and the Miller capacitor multiplied by av2
    c_first = m6.cgg + m4.cov / 2 + m2.cov / 2 + c_comp * (1 + av2)
    pole1 = parallel(m2.gds, m4.gds) / (2 * math.pi * c_first)
    return {
        "i5": m5.id, "i7": m7.id, "out1": out1, "tail": tail, "vsg3": m3.vgs,
        "gm1": m1.gm, "gds2": m2.gds, "gds4": m4.gds, "gm6": m6.gm, "gds6": m6.gds, "gds7": m7.gds,
        "av1": av1, "av2": av2, "a0": av1 * av2, "pole1_hz": pole1, "gbw_hz": m1.gm / (2 * math.pi * c_comp),
        "second_pole_hz": m6.gm / (2 * math.pi * (c_load + m6.cov / 2 + m7.cov / 2)),
        "points": {"m1": m1, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "m8": m8},
    }


# GMC_CELL, FOLDED CASCODE

INSTANCE = re.compile(r"^x(\w+?)(?:_\d+)?$")
CMFB_DEVICES = ("ca1", "ca2", "cb1", "cb2", "ta1", "ta2", "tb1", "tb2", "la", "lb", "ka", "kb",
                "na", "nb", "sa", "sb")


def fets_of(netlist_text):
    """One Fet per sizes key of a rendered netlist (the fingers are its repeated instances)."""
    found = {}
    for instance, _, model, params in netlist.devices(netlist_text):
        if not model.startswith(kit.PREFIX) or "fet" not in model:
            continue
        match = INSTANCE.match(instance.lower())
        if not match:
            raise HandModelError(f"instance {instance} does not name a sizes key")
        key = match.group(1)
        entry = found.setdefault(key, [model[len(kit.PREFIX):], params["w"], 0, params["l"]])
        entry[2] += 1
    return {key: Fet(key, model, w, nf, l) for key, (model, w, nf, l) in found.items()}


def passives_of(netlist_text):
    found = {}
    for instance, _, model, params in netlist.devices(netlist_text):
        if "res_" in model or "cap_" in model:
            found[instance.lower()[1:]] = (model, params["w"], params["l"])
    return found


@dataclass
class FoldedCascode:
    corner: str
    vdd: float
    temp: float
    points: dict
    figures: dict
    headroom: list = field(default_factory=list)  # (key, Vds - Vdsat, limit or None)
    nodes: dict = field(default_factory=dict)

    def violations(self):
        return [(key, margin, limit) for key, margin, limit in self.headroom if limit is not None and margin < limit]


def folded_cascode(tables, netlist_text, vcm=0.5, c_load=1e-12, vdd=None):
    """Operating point and small-signal figures of gmc_cell at one corner, from the tables."""
    fets = fets_of(netlist_text)
    passive = passives_of(netlist_text)
    corner = tables.corner
    vdd = corner.vdd if vdd is None else vdd
    need = ("m1", "mt", "m3", "m5", "m7", "m9", "mb1", "mb2", "mp2", "mpn", "mnc", "mnp", "mpc",
            "ca1", "ta1", "la", "ka", "kb", "na", "nb", "sa", "sb")
    for key in need:
        if key not in fets:
            raise HandModelError(f"the netlist has no {key}")
    model, w, l = passive["rb"]
    r_core = tables.passives.resistance(model, w, l)

    # constant-gm core: Vgs(mb1) = Vgs(mb2) + I R, with the PMOS mirror forcing equal currents
    def core_error(current):
        mb1 = diode(tables, fets["mb1"], current)
        mp2 = diode(tables, fets["mp2"], current)
        source = current * r_core
        mb2 = by_current(tables, fets["mb2"], current, vdd - mp2.vgs - source, source)
        return mb1.vgs - source - mb2.vgs

    # scan upwards for the bracket; the lookups give out before a very large current
    low, high = 0.1e-6, 0.125e-6
    while core_error(high) > 0:
        low, high = high, high * 1.25
        if high > 20e-6:
            raise HandModelError("constant-gm core: no solution below 20 uA")
    i_core = bisect(core_error, low, high, "constant-gm core", tolerance=1e-12)
    mb1 = diode(tables, fets["mb1"], i_core)
    mp2 = diode(tables, fets["mp2"], i_core)
    nbt, bp = mb1.vgs, vdd - mp2.vgs
    source = i_core * r_core
    mb2 = by_current(tables, fets["mb2"], i_core, bp - source, source)
    mp1 = by_vgs(tables, fets["mp1"], mp2.vgs, vdd - nbt)
    points = {"mb1": mb1, "mb2": mb2, "mp1": mp1, "mp2": mp2}

    # cascode bias branches
    bnc = settle(lambda node: diode(tables, fets["mnc"], by_vgs(tables, fets["mpn"], mp2.vgs, vdd - node).id).vgs,
                 0.6, "bnc")
    points["mpn"] = by_vgs(tables, fets["mpn"], mp2.vgs, vdd - bnc)
    points["mnc"] = diode(tables, fets["mnc"], points["mpn"].id)
    bpc = settle(lambda node: vdd - diode(tables, fets["mpc"], by_vgs(tables, fets["mnp"], nbt, node).id).vgs,
                 0.4, "bpc")
    points["mnp"] = by_vgs(tables, fets["mnp"], nbt, bpc)
    points["mpc"] = diode(tables, fets["mpc"], points["mnp"].id)

    # signal path: the pair's source, the folding node and the output branch
    state = {"fp": vdd - 0.25, "tail": 0.4}
    for _ in range(ITERATIONS):
        fp, tail = state["fp"], state["tail"]
        mt = by_vgs(tables, fets["mt"], nbt, tail)
        m1 = by_current(tables, fets["m1"], mt.id / 2, fp - tail, tail)
        m3 = by_vgs(tables, fets["m3"], mp2.vgs, vdd - fp)
        fold = m3.id - m1.id
        m5 = by_current(tables, fets["m5"], fold, fp - vcm, vdd - fp)
        new_fp, new_tail = bpc + m5.vgs, vcm - m1.vgs
        if abs(new_fp - fp) < 1e-7 and abs(new_tail - tail) < 1e-7:
            break
        state = {"fp": 0.5 * (fp + new_fp), "tail": 0.5 * (tail + new_tail)}
    else:
        raise HandModelError("the folding node does not settle")
    sn = settle(lambda node: bnc - by_current(tables, fets["m7"], fold, vcm - node, node).vgs, 0.2, "sn")
    m7 = by_current(tables, fets["m7"], fold, vcm - sn, sn)
    m9 = by_current(tables, fets["m9"], fold, sn)
    points.update(mt=mt, m1=m1, m3=m3, m5=m5, m7=m7, m9=m9)

    # CMFB amplifier at balance: each native pair carries its tail and rda carries nothing;
    # X sits where the output sinks carry the folded current
    x = m9.vgs
    node = {"ta1": 0.45, "ca": vdd - 0.25, "na": 0.15, "nb": 0.15, "xd": 0.5}
    for _ in range(ITERATIONS):
        ta1 = by_vgs(tables, fets["ta1"], nbt, node["ta1"])
        ca1 = by_current(tables, fets["ca1"], ta1.id, node["ca"] - node["ta1"], node["ta1"])
        la = by_vgs(tables, fets["la"], mp2.vgs, vdd - node["ca"])
        branch = la.id - 2 * ta1.id
        ka = by_current(tables, fets["ka"], branch, node["ca"] - node["xd"], vdd - node["ca"])
        na = by_current(tables, fets["na"], branch, node["xd"] - node["na"], node["na"])
        sa = by_current(tables, fets["sa"], branch, node["na"])
        nb = by_current(tables, fets["nb"], branch, x - node["nb"], node["nb"])
        new = {"ta1": vcm - ca1.vgs, "ca": bpc + ka.vgs, "na": bnc - na.vgs, "nb": bnc - nb.vgs, "xd": sa.vgs}
        if all(abs(new[key] - node[key]) < 1e-7 for key in node):
            break
        node = {key: 0.5 * (node[key] + new[key]) for key in node}
    else:
        raise HandModelError("the CMFB amplifier does not settle")
    ta1_node, ca, xd = node["ta1"], node["ca"], node["xd"]
    points.update(ta1=ta1, ca1=ca1, la=la, ka=ka, na=na, sa=sa, nb=nb,
                  sb=by_vgs(tables, fets["sb"], xd, node["nb"]),
                  kb=by_current(tables, fets["kb"], branch, ca - x, vdd - ca))
    nodes = {"nbt": nbt, "bp": bp, "bpc": bpc, "bnc": bnc, "tail": tail, "fp": fp, "sn": sn, "x": x,
             "ta1": ta1_node, "ca": ca, "xd": xd, "na": node["na"], "nb": node["nb"]}

    # small signal
    gm1 = m1.gm
    g_fold = parallel(m3.gds, m1.gds)
    # the pair's signal current divides at the folding node between the cascode source
    # and the output conductance of the pair and the folding source
    g_cascode = m5.gm + m5.gmb + m5.gds
    transconductance = gm1 * g_cascode / (g_cascode + g_fold)
    r_up = (m5.gm + m5.gmb) / (m5.gds * g_fold) + 1 / m5.gds + 1 / g_fold
    r_down = (m7.gm + m7.gmb) / (m7.gds * m9.gds) + 1 / m7.gds + 1 / m9.gds
    r_out = 1 / (1 / r_up + 1 / r_down)
    gain = transconductance * r_out
    model, w, l = passive["cca"]
    c_comp = tables.passives.capacitance(w, l)
    cmsense = points["ca1"].cgg
    c_out = c_load + c_comp + m1.cgg + cmsense + (m5.cov + m7.cov) / 2
    ugf = transconductance / (2 * math.pi * c_out)
    c_fold = m5.cgg + (m3.cov + m1.cov) / 2
    fold_pole = (g_cascode + g_fold) / (2 * math.pi * c_fold)
    phase_margin = 90 - math.degrees(math.atan(ugf / fold_pole))
    kelvin = corner.temp + 273.15
    # the pair's and the folding sources' noise divides at the folding node as the signal
    # does, while the sinks' noise reaches the output whole
    division = transconductance / gm1
    gamma = {name: GAMMA[fets[name].model] for name in ("m1", "m3", "m9")}
    noise = math.sqrt(2 * 4 * BOLTZMANN * kelvin * (gamma["m1"] * m1.gm + gamma["m3"] * m3.gm
                                                   + gamma["m9"] * m9.gm / division ** 2)) / gm1
    offset = offset_sigma(points, division)
    # the start-up source is always on; its sink holds su within a few tens of mV of ground
    if "ms2" in fets:
        points["ms2"] = by_vgs(tables, fets["ms2"], vdd, vdd - STARTUP_NODE)
    startup = points["ms2"].id if "ms2" in points else 0.0
    supply = (mp1.id + mp2.id + 2 * m3.id + points["mpn"].id + points["mpc"].id + 2 * points["la"].id + startup)
    figures = {
        "i_core_ua": i_core * 1e6, "r_core_kohm": r_core / 1e3, "total_ua": supply * 1e6,
        "tail_ua": mt.id * 1e6, "fold_ua": fold * 1e6, "gm1_us": gm1 * 1e6,
        "gm_us": transconductance * 1e6,
        "r_out_mohm": r_out / 1e6, "dc_gain_db": 20 * math.log10(gain), "c_out_pf": c_out * 1e12,
        "ugf_mhz": ugf / 1e6, "fold_pole_mhz": fold_pole / 1e6, "pm_deg": phase_margin,
        "noise_nv": noise * 1e9, "offset_mv": offset * 1e3,
    }
    result = FoldedCascode(corner.name, vdd, corner.temp, points, figures, nodes=nodes)
    for key, point in sorted(points.items()):
        result.headroom.append((key, point.headroom, CMFB_HEADROOM if key in CMFB_DEVICES else None))
    return result


def offset_sigma(points, division=1.0):
    """Input offset sigma with all three terms: pair, folding sources referred by gm3/gm1, sinks by gm9/Gm.

    An error current of the pair or the folding sources divides at the folding node as the
    signal does (division = Gm/gm1); one of the sinks reaches the output whole.
    """
    m1, m3, m9 = points["m1"], points["m3"], points["m9"]
    terms = []
    for point, weight in ((m1, 1.0), (m3, m3.gm / m1.gm), (m9, m9.gm / (m1.gm * division))):
        avt = kit.device(point.fet.model).avt_mv_um * 1e-3
        terms.append((weight * avt / math.sqrt(point.fet.area)) ** 2)
    # the difference of two matched devices has sqrt(2) times the sigma of one
    return math.sqrt(2 * sum(terms))


def _sigma_vth(point):
    return kit.device(point.fet.model).avt_mv_um * 1e-3 / math.sqrt(point.fet.area)


def current_sigma(result):
    """Relative sigma of the supply current from threshold mismatch, first order.

    The core's loop Vgs(mb1) = Vgs(mb2) + I rb turns a threshold step of mb1, mb2 or of
    the PMOS pair mp1, mp2 into dI/I = step / (I (rb + 1/gm_mb2 - 1/gm_mb1)), and every
    branch follows the core. Each mirror output adds its own gm/ID times its threshold
    step against the reference diode. Matched halves (m4, lb) are taken as copies.
    """
    points = result.points
    mb1, mb2, mp1, mp2 = points["mb1"], points["mb2"], points["mp1"], points["mp2"]
    current = mb1.id
    resistance = result.figures["r_core_kohm"] * 1e3
    loop = current * (resistance + 1 / mb2.gm - 1 / mb1.gm)
    if loop <= 0:
        raise HandModelError("the constant-gm core has no positive loop resistance")
    pmos = (mp1.gm_id / mb1.gm_id) ** 2 * (_sigma_vth(mp1) ** 2 + _sigma_vth(mp2) ** 2)
    core = math.sqrt(_sigma_vth(mb1) ** 2 + _sigma_vth(mb2) ** 2 + pmos) / loop

    # branches from bp (x2 for the matched halves) and the bpc branch from nbt
    branches = [(points["m3"], 2), (points["la"], 2), (points["mpn"], 1)]
    supply = result.figures["total_ua"] * 1e-6
    variance = (supply * core) ** 2
    shared = 0.0
    for point, count in branches:
        variance += count * (point.id * point.gm_id * _sigma_vth(point)) ** 2
        shared += count * point.id * point.gm_id
    variance += (shared * _sigma_vth(mp2)) ** 2
    mnp = points["mnp"]
    variance += (mnp.id * mnp.gm_id) ** 2 * (_sigma_vth(mnp) ** 2 + _sigma_vth(mb1) ** 2)
    return math.sqrt(variance) / supply


def report(result):
    lines = [f"hand model of gmc_cell at {result.corner} ({result.vdd:g} V, {result.temp:g} C)"]
    for name, value in result.figures.items():
        lines.append(f"{name} = {value:.4g}")
    lines.append("headroom (Vds - Vdsat):")
    for key, margin, limit in result.headroom:
        mark = "" if limit is None else (f"  limit {limit:g} V, " + ("met" if margin >= limit else "MISSED"))
        lines.append(f"  {key:5s} {margin:7.3f} V{mark}")
    return "\n".join(lines)


# GMC_CELL, COMMON-MODE LOOP

LOOP_GRID = np.logspace(0, 9, 1801)  # Hz, 200 points a decade as in benches/cmfb_loop.sp
NO_GAIN_MARGIN_DB = 400.0  # the bench's stand-in where the phase never passes -180 degrees
COMPENSATION_STEP = 0.5  # um between the MiM sides that compensation_for_margin tries
COMPENSATION_NODES = ("nb", "vssa")  # the current buffer as drawn, or a plain load for comparison
# Nodes of the common-mode half circuit. The two halves are merged into one, so a matched
# pair of devices counts twice and a node such as the output stands for VOUTP and VOUTN
# together: ta and tv are the sources of the sensing and the VCM devices of both pairs.
CM_NODES = ("ta", "tv", "ca", "cb", "xd", "na", "x", "nb", "sn", "out", "fp", "tail", "bnc", "bpc", "bp", "nbt", "rs")
SENSE = "sense"  # both sensing gates, where the loop is broken
DRAIN_SHARE = 0.4  # of the channel charge in saturation, the kit's 40/60 partition (xpart = 0)


def _compensation(netlist_text):
    """Size of the MiM capacitor of each output and the node its other plate goes to."""
    found = {}
    for instance, nodes, model, params in netlist.devices(netlist_text):
        name = instance.lower()[1:]
        if name not in ("cca", "ccb"):
            continue
        if "cap_mim" not in model or len(nodes) != 2 or "w" not in params or "l" not in params:
            raise HandModelError(f"{instance} is not a two-terminal MiM capacitor with w and l")
        ends = [node.lower() for node in nodes]
        output = "voutp" if name == "cca" else "voutn"
        if output not in ends:
            raise HandModelError(f"{instance} does not touch {output.upper()} ({' '.join(nodes)})")
        other = ends[1 - ends.index(output)]
        if other not in COMPENSATION_NODES:
            raise HandModelError(f"{instance} goes from {output.upper()} to {other}; the CMFB loop model "
                                 f"knows {' and '.join(COMPENSATION_NODES)} only")
        found[name] = (params["w"], params["l"], other)
    for name in ("cca", "ccb"):
        if name not in found:
            raise HandModelError(f"the netlist has no compensation capacitor {name}")
    if found["cca"] != found["ccb"]:
        raise HandModelError("cca and ccb differ; the CMFB loop model takes the two halves as equal")
    return found["cca"]


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise HandModelError(f"{name} must be a positive number of farads, not {value!r}")
    return float(value)


def gate_split(point):
    """Intrinsic gate capacitance of a point as gate-source, gate-drain and gate-body parts, the overlap aside."""
    intrinsic = max(point.cgg - point.cov, 0.0)
    cgd = min(point.cgd, intrinsic)
    cgs = min(point.cgs, intrinsic - cgd)
    return cgs, cgd, intrinsic - cgs - cgd


class CmfbCircuit:
    """Conductance and capacitance matrices of the common-mode half circuit, driven at the sensing gates.

    Node voltages follow (G + sC) v = (g + s c) v_sense, where g and c carry the sensing
    gates' transconductance and capacitance into the nodes they touch.
    """

    def __init__(self):
        size = len(CM_NODES)
        self.index = {node: k for k, node in enumerate(CM_NODES)}
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.transit = np.zeros((size, size))  # transcapacitances, kept apart from the node capacitances
        self.drive_g = np.zeros(size)
        self.drive_c = np.zeros(size)

    def _between(self, matrix, drive, a, b, value):
        for node, other in ((a, b), (b, a)):
            if node in (None, SENSE):
                continue
            k = self.index[node]
            matrix[k, k] += value
            if other == SENSE:
                drive[k] += value
            elif other is not None:
                matrix[k, self.index[other]] -= value

    def conductance(self, a, b, value):
        self._between(self.g, self.drive_g, a, b, value)

    def capacitance(self, a, b, value):
        self._between(self.c, self.drive_c, a, b, value)

    def _controlled(self, matrix, drive, a, b, plus, minus, value):
        for node, sign in ((a, 1.0), (b, -1.0)):
            if node is None:
                continue
            k = self.index[node]
            for control, weight in ((plus, value), (minus, -value)):
                if control == SENSE:
                    drive[k] -= sign * weight
                elif control is not None:
                    matrix[k, self.index[control]] += sign * weight

    def vccs(self, a, b, plus, minus, value):
        """A current value (v_plus - v_minus) from node a through the element to node b."""
        self._controlled(self.g, self.drive_g, a, b, plus, minus, value)

    def transcapacitance(self, a, b, plus, minus, value):
        """A current s value (v_plus - v_minus) from node a through the element to node b."""
        self._controlled(self.transit, self.drive_c, a, b, plus, minus, value)

    def transistor(self, point, drain, gate, source, split, count=1):
        """i_ds = (gm - s Cm) (vg - vs) - gmb vs + gds (vd - vs) with the body at AC ground, for NMOS and PMOS alike.

        split is (cgs, cgd, cgb) of gate_split; half the overlap goes to each of source and drain.
        """
        cgs, cgd, cgb = split
        self.vccs(drain, source, gate, source, count * point.gm)
        self.vccs(drain, source, None, source, count * point.gmb)
        self.conductance(drain, source, count * point.gds)
        self.capacitance(gate, source, count * (cgs + point.cov / 2))
        self.capacitance(gate, drain, count * (cgd + point.cov / 2))
        self.capacitance(gate, None, count * cgb)
        # The drain takes its share of the channel charge that the gate draws, 0.4 (cgs + cgd),
        # where a reciprocal cgd alone gives it cgd. The rest is a current s Cm vgs against gm,
        # which delays gm by the channel's transit. On the sinks it is what lifts the pair of X,
        # nb and the outputs past 0 dB at 1 pF.
        transit = DRAIN_SHARE * (cgs + cgd) - cgd
        self.transcapacitance(drain, source, gate, source, -count * transit)

    def response(self, frequency):
        """Node voltages per volt on the sensing gates, one row per frequency."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        matrices = self.g[None, :, :] + s[:, None, None] * (self.c + self.transit)[None, :, :]
        drives = self.drive_g[None, :] + s[:, None] * self.drive_c[None, :]
        return np.linalg.solve(matrices, drives[..., None])[..., 0]

    def loop(self, frequency):
        """Loop gain T(f) = -v_out / v_sense, positive at DC for negative feedback."""
        return -self.response(frequency)[:, self.index["out"]]

    def poles(self):
        """Natural frequencies of the broken loop in Hz (negative real part when stable)."""
        values = scipy.linalg.eigvals(self.g, -(self.c + self.transit))
        return sorted((complex(value) / (2 * math.pi) for value in values if np.isfinite(value)), key=abs)

    def closed_poles(self):
        """Natural frequencies in Hz with the sensing gates tied back to the outputs."""
        out = self.index["out"]
        g, c = self.g.copy(), self.c + self.transit
        g[:, out] -= self.drive_g
        c[:, out] -= self.drive_c
        values = scipy.linalg.eigvals(g, -c)
        return sorted((complex(value) / (2 * math.pi) for value in values if np.isfinite(value)), key=abs)

    def ground_capacitance(self, node):
        """Capacitance from a node to AC ground and to the sensing gates."""
        k = self.index[node]
        return float(self.c[k].sum())


def cmfb_circuit(tables, netlist_text, c_load=1e-12, vdd=None, vcm=0.5, c_comp=None, operating_point=None):
    """The common-mode half circuit of gmc_cell at one corner, as benches/cmfb_loop.sp sees it.

    The bench ties each input to the opposite output, so the input pair follows the common
    mode and its tail's conductance loads the folding nodes; the model does the same.
    """
    c_load = _positive("c_load", c_load)
    w, l, node = _compensation(netlist_text)
    passive = passives_of(netlist_text)
    for name in ("rda", "rdb"):
        if name not in passive:
            raise HandModelError(f"the netlist has no degeneration resistor {name}")
    if passive["rda"] != passive["rdb"]:
        raise HandModelError("rda and rdb differ; the CMFB loop model takes the two pairs as equal")
    op = operating_point or folded_cascode(tables, netlist_text, vcm=vcm, c_load=c_load, vdd=vdd)
    p = op.points
    c_mim = tables.passives.capacitance(w, l) if c_comp is None else _positive("c_comp", c_comp)
    model, rw, rl = passive["rda"]
    r_degen = tables.passives.resistance(model, rw, rl)
    r_core = op.figures["r_core_kohm"] * 1e3
    circuit = CmfbCircuit()
    splits = {}

    def add(key, drain, gate, source, count=1):
        if key not in splits:
            splits[key] = gate_split(p[key])
        circuit.transistor(p[key], drain, gate, source, splits[key], count)

    # differential-difference pairs, two of each device
    add("ca1", "ca", SENSE, "ta", 2)
    add("ca1", "cb", None, "tv", 2)
    add("ta1", "ta", "nbt", None, 2)
    add("ta1", "tv", "nbt", None, 2)
    circuit.conductance("ta", "tv", 2 / r_degen)

    # folded branch and the cascoded diode
    add("la", "ca", "bp", None)
    add("la", "cb", "bp", None)
    add("ka", "xd", "bpc", "ca")
    add("kb", "x", "bpc", "cb")
    add("na", "xd", "bnc", "na")
    add("sa", "na", "xd", None)
    add("nb", "x", "bnc", "nb")
    add("sb", "nb", "xd", None)

    # output branches, both sides
    add("m9", "sn", "x", None, 2)
    add("m7", "out", "bnc", "sn", 2)
    add("m5", "out", "bpc", "fp", 2)
    add("m3", "fp", "bp", None, 2)
    add("m1", "fp", "out", "tail", 2)
    add("mt", "tail", "nbt", None)

    # bias: every gate bias is a diode node that the signal reaches through gate capacitance
    # and the tails' and loads' drains, so the core and both cascode branches are kept
    add("mb1", "nbt", "nbt", None)
    add("mb2", "bp", "nbt", "rs")
    circuit.conductance("rs", None, 1 / r_core)
    add("mp1", "nbt", "bp", None)
    add("mp2", "bp", "bp", None)
    add("mnc", "bnc", "bnc", None)
    add("mpn", "bnc", "bp", None)
    add("mpc", "bpc", "bpc", None)
    add("mnp", "bpc", "nbt", None)

    # load, compensation and the sensing gates seen from the outputs
    circuit.capacitance("out", None, 2 * c_load)
    circuit.capacitance("out", None if node == "vssa" else "nb", 2 * c_mim)
    sense = p["ca1"]
    cgs, cgd, cgb = splits["ca1"]
    degeneration = 1 / (sense.gm + sense.gmb + sense.gds) + r_degen
    follow = sense.gm * degeneration / (1 + (sense.gm + sense.gmb + sense.gds) * degeneration)
    circuit.capacitance("out", None, 2 * ((cgs + sense.cov / 2) * (1 - follow) + cgd + sense.cov / 2 + cgb))
    circuit.values = {"corner": op.corner, "c_load": c_load, "c_mim": c_mim, "node": node, "r_degen": r_degen,
                      "points": p}
    return circuit


def _crossing(circuit, low, high):
    """Frequency where |T| falls through 1 between low and high, by bisection in log f."""
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(circuit.loop(middle)[0]) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-7:
            break
    return math.sqrt(low * high)


def cmfb_figures(circuit):
    """DC gain, UGF and phase margin of the loop, its poles, and the hand estimates that explain them."""
    loop = circuit.loop(LOOP_GRID)
    dc = circuit.loop(0.0)[0]
    if dc.real <= 0:
        raise HandModelError(f"the CMFB loop is not negative at DC (T = {dc.real:.3g})")
    below = np.nonzero(np.abs(loop) < 1)[0]
    if abs(dc) <= 1 or len(below) == 0:
        raise HandModelError(f"the CMFB loop gain does not cross 0 dB between DC "
                             f"({20 * math.log10(abs(dc)):.1f} dB) and {LOOP_GRID[-1]:.3g} Hz")
    first = below[0]
    low = LOOP_GRID[first - 1] if first else 0.5 * LOOP_GRID[0]
    ugf = _crossing(circuit, low, LOOP_GRID[first])
    # phase unwrapped from DC along the grid up to the crossing
    path = np.append(LOOP_GRID[LOOP_GRID < ugf], ugf)
    phase = np.unwrap(np.angle(np.append(dc, circuit.loop(path))))
    pm = 180 + math.degrees(phase[-1])

    # every later falling crossing and the gain margin, as the bench reads them: the pole pair of X,
    # nb and the outputs can lift the loop past 0 dB again
    grid_phase = np.degrees(np.unwrap(np.angle(np.append(dc, loop))))[1:]
    above = np.abs(loop) >= 1
    falls = [index for index in range(first + 1, len(LOOP_GRID)) if above[index - 1] and not above[index]]
    last_ugf = ugf
    if falls:
        last_ugf = _crossing(circuit, LOOP_GRID[falls[-1] - 1], LOOP_GRID[falls[-1]])
        turn = np.degrees(np.angle(circuit.loop(last_ugf)[0] / loop[falls[-1] - 1]))
        pm = min(pm, 180 + grid_phase[falls[-1] - 1] + turn)
    past = grid_phase < -180
    gain_margin = -20 * math.log10(np.abs(loop[past]).max()) if past.any() else NO_GAIN_MARGIN_DB

    # the stages at DC: X and the outputs as impedances, the sensing pairs as a current into X
    values = circuit.values
    p = values["points"]
    index = circuit.index
    impedance = np.linalg.inv(circuit.g)
    r_x = impedance[index["x"], index["x"]]
    r_out = impedance[index["out"], index["out"]]
    g_x = circuit.response(0.0)[0].real[index["x"]] / r_x
    poles = circuit.poles()
    closed = circuit.closed_poles()
    figures = {
        "gain_db": 20 * math.log10(abs(dc)), "ugf_hz": ugf, "pm_deg": pm, "last_ugf_hz": last_ugf,
        "gm_db": gain_margin,
        "gx_us": g_x * 1e6, "r_x_mohm": r_x / 1e6, "gm_sink_us": 2 * p["m9"].gm * 1e6, "r_out_mohm": r_out / 1e6,
        "c_comp_pf": values["c_mim"] * 1e12, "c_load_pf": values["c_load"] * 1e12,
        "c_x_ff": circuit.ground_capacitance("x") * 1e15, "c_out_ff": circuit.ground_capacitance("out") * 1e15,
        "p1_hz": abs(poles[0]), "unstable_poles": sum(1 for pole in poles if pole.real >= 0),
        "closed_unstable_poles": sum(1 for pole in closed if pole.real >= 0),
    }
    figures.update(_estimates(circuit, g_x))
    figures["poles_hz"] = tuple(poles)
    figures["closed_poles_hz"] = tuple(closed)
    return figures


def _estimates(circuit, g_x):
    """Hand estimates of the compensated loop from the X, nb and output nodes alone.

    With G the buffer cascode's gm + gmb + gds, Gm2 the sinks' gm, Cc both MiM capacitors,
    Cx, Cnb and Cout the nodes' capacitance to ground (Cout without Cc), the three nodes
    give the denominator b0 + b1 s + b2 s^2 + b3 s^3 with b1 = G Gm2 Cc, b2 = Cx G (Cout + Cc)
    and b3 = Cx (Cout (Cnb + Cc) + Cc Cnb). Past the dominant pole the UGF is Gx / Cc, and
    the two other poles form a pair at w0 = sqrt(b1 / b3), near sqrt(G Gm2 / (Cx Cout)),
    with Q = sqrt(b1 b3) / b2. The buffer adds a zero at G / (Cnb + Cc).
    """
    values = circuit.values
    p = values["points"]
    two_pi = 2 * math.pi
    c_xd = circuit.ground_capacitance("xd")
    estimates = {"mirror_pole_hz": p["sa"].gm / (two_pi * c_xd)}
    if values["node"] != "nb":
        return estimates
    c_comp = 2 * values["c_mim"]
    c_x = circuit.ground_capacitance("x")
    c_out = circuit.ground_capacitance("out")
    c_nb = circuit.ground_capacitance("nb")
    buffer = p["nb"].gm + p["nb"].gmb + p["nb"].gds
    sink = 2 * p["m9"].gm
    b1 = buffer * sink * c_comp
    b2 = c_x * buffer * (c_out + c_comp)
    b3 = c_x * (c_out * (c_nb + c_comp) + c_comp * c_nb)
    estimates.update({
        "ugf_estimate_hz": g_x / (two_pi * c_comp),
        "pair_estimate_hz": math.sqrt(b1 / b3) / two_pi,
        "pair_q_estimate": math.sqrt(b1 * b3) / b2,
        "buffer_zero_hz": buffer / (two_pi * (c_nb + c_comp)),
    })
    return estimates


def cmfb_loop(tables, netlist_text, c_load=1e-12, vdd=None, vcm=0.5, c_comp=None, operating_point=None):
    """Common-mode loop of gmc_cell at one corner as benches/cmfb_loop.sp measures it.

    c_load is the load of each output in farads, c_comp overrides the MiM of each side, and
    operating_point takes a folded_cascode result of the same tables and netlist.
    """
    circuit = cmfb_circuit(tables, netlist_text, c_load, vdd, vcm, c_comp, operating_point)
    figures = cmfb_figures(circuit)
    figures["corner"] = circuit.values["corner"]
    return figures


def compensation_for_margin(tables, netlist_text, target_pm_deg, c_load=1e-12, vdd=None, vcm=0.5,
                            operating_point=None):
    """Side in um of the square MiM of each output, the least on the 0.01 um grid that gives the
    CMFB loop target_pm_deg at this corner and load, within the sides the passives allow.

    A larger MiM lowers the UGF as Gx / Cc, but it also lifts the peak of the pair of X, nb and
    the outputs, so past some side the margin falls again, and at 1 pF the largest sides leave
    the loop unstable. The sides are therefore tried upwards in steps of COMPENSATION_STEP to the
    first that meets the target, which is bisected against the one before it. A side whose loop
    has a pole in the right half plane, open or closed, meets no target.
    """
    op = operating_point or folded_cascode(tables, netlist_text, vcm=vcm, c_load=c_load, vdd=vdd)
    fit = tables.passives.capacitor

    def margin(side):
        c_comp = tables.passives.capacitance(side, side)
        try:
            figures = cmfb_loop(tables, netlist_text, c_load, vdd, vcm, c_comp, op)
        except HandModelError:
            return -math.inf  # no crossing: the capacitor is too small to tell
        if figures["unstable_poles"] or figures["closed_unstable_poles"]:
            return -math.inf
        return figures["pm_deg"]

    low, high = fit["side_min"], fit["side_max"]
    sides = [round(float(side), 2) for side in np.arange(low, high, COMPENSATION_STEP)] + [high]
    best, best_side, failed = -math.inf, None, None
    for side in sides:
        value = margin(side)
        if value >= target_pm_deg:
            break
        if value > best:
            best, best_side = value, side
        failed = side
    else:
        most = (f"the most is {best:.1f} deg at {best_side:g} um" if best_side is not None
                else "none gives a stable loop that crosses 0 dB")
        raise HandModelError(f"no MiM from {low:g} to {high:g} um a side gives {target_pm_deg:g} deg of CMFB phase "
                             f"margin at {tables.corner.name}; {most}")
    if failed is None:
        return side
    low, high = failed, side
    while high - low > 0.01 + 1e-9:
        middle = round(0.5 * (low + high), 2)
        if middle in (low, high):
            break
        if margin(middle) >= target_pm_deg:
            high = middle
        else:
            low = middle
    return high


def cmfb_report(figures):
    lines = [f"CMFB loop at {figures['corner']}, {figures['c_load_pf']:g} pF per output, "
             f"{figures['c_comp_pf']:.3g} pF of MiM per output:"]
    for name in ("gain_db", "ugf_hz", "pm_deg", "last_ugf_hz", "gm_db", "closed_unstable_poles", "gx_us", "r_x_mohm", "r_out_mohm", "c_x_ff", "c_out_ff", "p1_hz",
                 "ugf_estimate_hz", "pair_estimate_hz", "pair_q_estimate", "buffer_zero_hz", "mirror_pole_hz"):
        if name in figures:
            lines.append(f"cmfb_{name} = {figures[name]:.4g}")
    return "\n".join(lines)

