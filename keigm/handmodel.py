import math
import re
from dataclasses import dataclass, field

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
    cgg: float
    cov: float
    vdsat: float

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
                 values["cgg_w"] * fet.w * fingers, values["cov_w"] * fet.w * fingers, values["vdsat"])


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
