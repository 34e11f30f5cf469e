import math
from dataclasses import dataclass

from .. import kit, lookup

VCM = 0.5
GRID = 0.01  # um, sizes are drawn on this grid
ITERATIONS = 4


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    unit: str
    about: str
    integer: bool = False


# The search space: gm/ID and L per device role, branch currents, bias areas, CMFB
# gain and degeneration, and compensation. gm/ID ranges follow the plan's roles.
VARIABLES = (
    Variable("i_tail", 10.0, 30.0, "uA", "input pair tail current"),
    Variable("i_fold", 1.5, 6.0, "uA", "current of each output branch"),
    Variable("gmid_in", 16.0, 24.0, "1/V", "native input pair"),
    Variable("l_in", 0.6, 0.905, "um", "native input pair"),
    Variable("gmid_fold", 7.0, 13.0, "1/V", "PMOS folding sources and the bp mirrors"),
    Variable("l_fold", 2.0, 10.0, "um", "PMOS folding sources and the bp mirrors"),
    Variable("gmid_pcas", 12.0, 20.0, "1/V", "PMOS cascodes"),
    Variable("l_pcas", 0.5, 2.0, "um", "PMOS cascodes and the CMFB PMOS cascodes"),
    Variable("gmid_ncas", 12.0, 22.0, "1/V", "NMOS cascodes"),
    Variable("l_ncas", 0.5, 2.0, "um", "NMOS cascodes and the CMFB NMOS cascodes"),
    Variable("gmid_sink", 8.0, 16.0, "1/V", "NMOS sinks driven by the CMFB"),
    Variable("l_sink", 1.0, 4.0, "um", "NMOS sinks"),
    Variable("headroom_fold", 0.08, 0.2, "V", "Vds - Vdsat of the folding sources at tt, set by bpc"),
    Variable("headroom_sink", 0.08, 0.2, "V", "Vds - Vdsat of the sinks at tt, set by bnc"),
    Variable("i_core", 1.0, 4.0, "uA", "constant-gm core branch"),
    Variable("i_bias", 0.5, 3.0, "uA", "each cascode bias branch, bnc and bpc"),
    Variable("gmid_core", 8.0, 18.0, "1/V", "core diode mb1 and the nbt mirrors"),
    Variable("l_bias", 2.0, 8.0, "um", "core, tail and CMFB tail NMOS"),
    Variable("core_ratio", 4, 12, "", "fingers of mb2 per finger of mb1", integer=True),
    Variable("i_cm", 0.5, 3.0, "uA", "each CMFB pair device"),
    Variable("gmid_cm", 14.0, 26.0, "1/V", "native CMFB pairs"),
    Variable("l_cm", 0.6, 0.905, "um", "native CMFB pairs"),
    Variable("r_degen", 40.0, 600.0, "kohm", "CMFB degeneration rda and rdb"),
    Variable("i_cmb", 0.6, 4.0, "uA", "CMFB folded branch"),
    Variable("gmid_cmcas", 14.0, 24.0, "1/V", "CMFB cascodes ka, kb, na, nb"),
    Variable("gmid_cms", 8.0, 18.0, "1/V", "CMFB sinks sa and sb"),
    Variable("l_cms", 1.0, 6.0, "um", "CMFB sinks"),
    Variable("c_comp", 0.1, 1.0, "pF", "CMFB compensation MiM per side"),
)
NAMES = tuple(variable.name for variable in VARIABLES)

# widest finger per device; pairs that the layout interleaves get an even count
FINGER_MAX = {
    "m1": 12.0, "mt": 20.0, "mb2": 16.0, "m3": 30.0, "m5": 5.0, "m7": 5.0, "m9": 2.0, "mb1": 8.0, "mp2": 12.0,
    "mpn": 12.0, "mnc": 4.0, "mnp": 4.0, "mpc": 4.0, "ca1": 8.0, "ta1": 5.0, "la": 20.0, "ka": 10.0,
    "na": 5.0, "sa": 3.0,
}
EVEN = ("m1",)
# start-up devices stay as drawn
STARTUP = {
    "ms1": {"w": 0.42, "l": 1.0, "nf": 1},
    "ms2": {"w": 0.42, "l": 20.0, "nf": 1},
    "ms3": {"w": 2.0, "l": 1.0, "nf": 1},
}
BIAS_LENGTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)  # tried in turn for the bias diodes mnc and mpc
RESISTOR_W = 0.35
NFET, PFET, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"


def check(values):
    """Every variable present, a number and inside its range."""
    for variable in VARIABLES:
        if variable.name not in values:
            raise DesignError(f"design variable {variable.name} is missing")
        value = values[variable.name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise DesignError(f"design variable {variable.name} is not a number: {value!r}")
        if not variable.low <= value <= variable.high:
            raise DesignError(f"design variable {variable.name} = {value:g} {variable.unit} is outside "
                              f"{variable.low:g} to {variable.high:g}")
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise DesignError(f"unknown design variables: {', '.join(unknown)}")


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def _length(model, value):
    entry = kit.device(model)
    # the native top bin ends just under 0.908, so native lengths round down on a 5 nm grid
    grid = 0.005 if model == NATIVE else GRID
    return min(max(round(math.floor(value / grid + 1e-9) * grid, 6), entry.l_min), entry.l_max)


class Designer:
    """Widths from gm/ID or Vgs through the tables of one corner, at the nodes of the design."""

    def __init__(self, tables):
        self.tables = tables
        self.sizes = {}
        self.points = {}

    def device(self, key, model, l, current, vds, vsb=0.0, **bias):
        """Size one device for a current at one gm/ID or Vgs; returns the table point."""
        table = self.tables.table(model)
        l = _length(model, l)
        finger_max = FINGER_MAX[key]
        finger = finger_max
        for _ in range(ITERATIONS):
            try:
                point = table.at(w=finger, l=l, vds=vds, vsb=vsb, **bias)
            except lookup.TableError as error:
                raise DesignError(f"{key}: {error}") from None
            total = current / point["id_w"]
            fingers = max(1, math.ceil(total / finger_max - 1e-9))
            if key in EVEN:
                fingers += fingers % 2
            new = snap(total / fingers)
            if abs(new - finger) < GRID / 2:
                break
            finger = new
        entry = kit.device(model)
        if finger < entry.w_min:
            raise DesignError(f"{key}: {current * 1e6:.3g} uA needs a finger of {finger:g} um, under the kit's "
                              f"{entry.w_min:g} um at L = {l:g} um")
        self.sizes[key] = {"w": snap(finger * fingers), "l": l, "nf": fingers}
        self.points[key] = point
        return point

    def diode(self, key, model, l, current, **bias):
        """A diode: Vds = Vgs, found by iteration."""
        vds = 0.5
        for _ in range(ITERATIONS * 10):
            point = self.device(key, model, l, current, vds, **bias)
            if abs(point["vgs"] - vds) < 1e-4:
                return point
            vds = point["vgs"]
        raise DesignError(f"{key}: the diode voltage does not settle")

    def at_headroom(self, key, model, l, current, gm_id, headroom, start):
        """A source at its gm/ID whose Vds is its Vdsat plus headroom, found by iteration from start."""
        vds = start
        for _ in range(ITERATIONS * 5):
            point = self.device(key, model, l, current, vds, gm_id=gm_id)
            if abs(point["vdsat"] + headroom - vds) < 1e-4:
                return point
            vds = point["vdsat"] + headroom
        raise DesignError(f"{key}: Vds at Vdsat plus {headroom:g} V does not settle")

    def bias_diode(self, key, model, current, vgs):
        """A bias diode at a given Vgs: the first length from BIAS_LENGTHS whose finger fits the kit."""
        last = None
        for l in BIAS_LENGTHS:
            try:
                return self.device(key, model, l, current, vgs, vgs=vgs)
            except DesignError as error:
                last = error
        raise DesignError(f"{key}: no length from {BIAS_LENGTHS[0]:g} to {BIAS_LENGTHS[-1]:g} um fits: {last}")

    def copy(self, key, source):
        self.sizes[key] = dict(self.sizes[source])
        self.points[key] = self.points[source]


def _resistor_length(passives, model, ohms):
    fit = passives.resistors[model[len(kit.PREFIX):] if model.startswith(kit.PREFIX) else model]
    length = snap((ohms - fit["ohm_fixed"]) / fit["ohm_per_um"])
    entry = kit.device(model)
    if not entry.l_min <= length <= entry.l_max:
        raise DesignError(f"{model}: {ohms / 1e3:.4g} kohm needs L = {length:g} um, outside "
                          f"{entry.l_min:g} to {entry.l_max:g} um")
    return length


def _mim_side(passives, farads):
    fit = passives.capacitor
    # capacitance of a square MiM: area term plus perimeter term, solved for the side
    a, b = fit["f_per_um2"], 4 * fit["f_per_um"]
    side = snap((-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a))
    if not fit["side_min"] <= side <= fit["side_max"]:
        raise DesignError(f"MiM of {farads * 1e12:.3g} pF needs a side of {side:g} um, outside "
                          f"{fit['side_min']:g} to {fit['side_max']:g} um")
    return side


def design(values, tables, vdd=None, vcm=VCM):
    """Sizes of gmc_cell for one set of design variables, from the tables of one corner (tt).

    Each role is sized at its own nodes: the folding node from the folding sources'
    headroom, bpc from the PMOS cascode's Vsg, the sinks' drain from their headroom and
    bnc from the NMOS cascode's Vgs. Mirrors take the Vgs of their reference.
    """
    check(values)
    v = values
    vdd = tables.corner.vdd if vdd is None else vdd
    ua = 1e-6
    d = Designer(tables)

    # constant-gm core and nbt
    i_core = v["i_core"] * ua
    mb1 = d.diode("mb1", NFET, v["l_bias"], i_core, gm_id=v["gmid_core"])
    nbt = mb1["vgs"]

    # folding sources and bp
    i_fold = v["i_fold"] * ua
    i_m3 = v["i_tail"] * ua / 2 + i_fold
    m3 = d.at_headroom("m3", PFET, v["l_fold"], i_m3, v["gmid_fold"], v["headroom_fold"], start=0.25)
    vsd3 = m3["vds"]
    d.copy("m4", "m3")
    vsg_bp = m3["vgs"]
    fp = vdd - vsd3
    d.device("mp2", PFET, v["l_fold"], i_core, vsg_bp, vgs=vsg_bp)
    d.copy("mp1", "mp2")

    # sinks, bnc side
    m9 = d.at_headroom("m9", NFET, v["l_sink"], i_fold, v["gmid_sink"], v["headroom_sink"], start=0.15)
    sn = m9["vds"]
    d.copy("m10", "m9")

    # cascodes and their bias diodes
    m7 = d.device("m7", NFET, v["l_ncas"], i_fold, vcm - sn, sn, gm_id=v["gmid_ncas"])
    d.copy("m8", "m7")
    bnc = sn + m7["vgs"]
    m5 = d.device("m5", PFET, v["l_pcas"], i_fold, fp - vcm, vdd - fp, gm_id=v["gmid_pcas"])
    d.copy("m6", "m5")
    bpc = fp - m5["vgs"]
    if bpc <= 0.05 or bnc >= vdd - 0.05:
        raise DesignError(f"the cascode biases leave no room (bpc {bpc:.3f} V, bnc {bnc:.3f} V)")
    i_bias = v["i_bias"] * ua
    d.device("mpn", PFET, v["l_fold"], i_bias, vdd - bnc, vgs=vsg_bp)
    d.bias_diode("mnc", NFET, i_bias, bnc)
    d.device("mnp", NFET, v["l_bias"], i_bias, bpc, vgs=nbt)
    d.bias_diode("mpc", PFET, i_bias, vdd - bpc)

    # input pair and tail
    tail = 0.4
    for _ in range(ITERATIONS * 5):
        m1 = d.device("m1", NATIVE, v["l_in"], v["i_tail"] * ua / 2, fp - tail, tail, gm_id=v["gmid_in"])
        new = vcm - m1["vgs"]
        if abs(new - tail) < 1e-4:
            break
        tail = new
    d.copy("m2", "m1")
    if tail < 0.1:
        raise DesignError(f"the tail node sits at {tail:.3f} V, too low for the tail source")
    d.device("mt", NFET, v["l_bias"], v["i_tail"] * ua, tail, vgs=nbt)

    # mb2 and rb close the constant-gm loop: Vgs(mb1) = Vgs(mb2) + I rb
    # mb2 is core_ratio times mb1 in width, in fingers no wider than FINGER_MAX
    total = d.sizes["mb1"]["w"] * int(v["core_ratio"])
    fingers = max(1, math.ceil(total / FINGER_MAX["mb2"] - 1e-9))
    finger = snap(total / fingers)
    d.sizes["mb2"] = {"w": snap(finger * fingers), "l": d.sizes["mb1"]["l"], "nf": fingers}
    table = tables.table(NFET)
    source = 0.05
    for _ in range(ITERATIONS * 10):
        try:
            mb2 = table.at(w=finger, l=d.sizes["mb2"]["l"], vds=vdd - vsg_bp - source, vsb=source,
                           id_w=i_core / d.sizes["mb2"]["w"])
        except lookup.TableError as error:
            raise DesignError(f"mb2: {error}") from None
        new = nbt - mb2["vgs"]
        if abs(new - source) < 1e-5:
            break
        source = new
    if source <= 0.01:
        raise DesignError(f"the core resistor would drop only {source * 1e3:.3g} mV")
    d.points["mb2"] = mb2
    rb_length = _resistor_length(tables.passives, "res_high_po_0p35", source / i_core)

    # CMFB pairs, tails and degeneration
    i_cm = v["i_cm"] * ua
    ta_node = 0.45
    ca_node = 0.9
    for _ in range(ITERATIONS * 5):
        ca1 = d.device("ca1", NATIVE, v["l_cm"], i_cm, ca_node - ta_node, ta_node, gm_id=v["gmid_cm"])
        new = vcm - ca1["vgs"]
        if abs(new - ta_node) < 1e-4:
            break
        ta_node = new
    for key in ("ca2", "cb1", "cb2"):
        d.copy(key, "ca1")
    d.device("ta1", NFET, v["l_bias"], i_cm, ta_node, vgs=nbt)
    for key in ("ta2", "tb1", "tb2"):
        d.copy(key, "ta1")
    rd_length = _resistor_length(tables.passives, "res_xhigh_po_0p35", v["r_degen"] * 1e3)

    # CMFB folded branch: cascodes, sinks and the loads from bp
    i_cmb = v["i_cmb"] * ua
    sa = d.diode("sa", NFET, v["l_cms"], i_cmb, gm_id=v["gmid_cms"])
    xd = sa["vgs"]
    na = d.device("na", NFET, v["l_ncas"], i_cmb, xd - 0.2, 0.2, gm_id=v["gmid_cmcas"])
    na_node = bnc - na["vgs"]
    na = d.device("na", NFET, v["l_ncas"], i_cmb, xd - na_node, na_node, gm_id=v["gmid_cmcas"])
    na_node = bnc - na["vgs"]
    d.copy("nb", "na")
    d.device("sa", NFET, v["l_cms"], i_cmb, na_node, vgs=xd)
    d.copy("sb", "sa")
    ka = d.device("ka", PFET, v["l_pcas"], i_cmb, 0.4, 0.3, gm_id=v["gmid_cmcas"])
    ca_node = bpc + ka["vgs"]
    ka = d.device("ka", PFET, v["l_pcas"], i_cmb, ca_node - xd, vdd - ca_node, gm_id=v["gmid_cmcas"])
    ca_node = bpc + ka["vgs"]
    d.copy("kb", "ka")
    d.device("la", PFET, v["l_fold"], 2 * i_cm + i_cmb, vdd - ca_node, vgs=vsg_bp)
    d.copy("lb", "la")

    side = _mim_side(tables.passives, v["c_comp"] * 1e-12)
    device = dict(d.sizes)
    device.update({key: dict(size) for key, size in STARTUP.items()})
    device["rb"] = {"w": RESISTOR_W, "l": rb_length}
    device["rda"] = {"w": RESISTOR_W, "l": rd_length}
    device["rdb"] = {"w": RESISTOR_W, "l": rd_length}
    device["cca"] = {"w": side, "l": side}
    device["ccb"] = {"w": side, "l": side}
    return {"cell": "gmc_cell", "topology": "folded-cascode", "device": device}
