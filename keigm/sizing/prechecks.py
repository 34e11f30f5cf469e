import tempfile
from pathlib import Path

from .. import handmodel, kit, lookup, netlist, spec
from .. import mismatch as linear
from ..layout import estimate
from ..layout.geometry import LayoutError
from ..topology import folded_cascode as topology
from .trials import SizingError

SEED_UGF_ALLOWANCE = 1.2
# gm/ID at the middle of each role's range but the input pair's, which sits at the top of
# its range for the offset target, and the CMFB cascodes and sinks, which sit higher for
# the CMFB headroom at ss_cold. The CMFB is sized for a hand common-mode sigma under
# 4.5 mV: pairs at 1.3 uA in weak inversion with 153 kohm, which keeps the 0.2 V of linear
# range of the earlier 0.91 uA and 220 kohm at 1.4 times the transconductance, CMFB sinks
# at 6 um, and 0.4 pF of compensation for the faster loop.
SEED_VALUES = {
    "i_fold": 3.0, "gmid_in": 22.0, "l_in": 0.9, "gmid_fold": 9.0, "l_fold": 7.0, "gmid_pcas": 16.0,
    "l_pcas": 1.0, "gmid_ncas": 16.0, "l_ncas": 1.0, "gmid_sink": 12.0, "l_sink": 4.0, "headroom_fold": 0.12,
    "headroom_sink": 0.12, "i_core": 2.5, "i_bias": 1.0, "gmid_core": 14.0, "l_bias": 6.0, "core_ratio": 8,
    "i_cm": 1.3, "gmid_cm": 26.0, "l_cm": 0.9, "r_degen": 153.0, "i_cmb": 1.1, "gmid_cmcas": 18.0,
    "gmid_cms": 13.0, "l_cms": 6.0, "c_comp": 0.4,
}
SEED_GAIN_ALLOWANCE = 3.5  # dB, the hand design's hand gain at ss_cold over its worst sample at ss
SEED_TAIL = (10.0, 30.0)  # uA, bracket for the seed's tail current
# The CMFB loop has its least margin at ff_hot among the sizing corners, and the hand loop reads up
# to 1.9 degrees over the bench at 4 pF (doc/char.md, CMFB loop), so the seed's MiM aims 2 degrees
# over the row's target there.
CMFB_CORNER = "ff_hot"
SEED_CMFB_ALLOWANCE = 2.0
COMPENSATION_STEPS = 18  # of the seed's MiM over the range of c_comp, 0.05 pF apart
SEED_DEGENERATION = (153.0, 300.0, 450.0, 600.0)  # kohm, the seed values that the MiM scan tries


# HAND PRECHECK

class Hand:
    """Tables of the sizing corners; the design is drawn at tt and prechecked at ss_cold, at the spec's load."""

    def __init__(self, corners, root, swap=None, load_pf=1.0):
        self.tables = {name: handmodel.Tables(corners[name], root, swap) for name in ("tt", "ss_cold")}
        self.corners, self.root, self.swap = corners, root, swap
        self.load_pf = load_pf

    def table(self, corner):
        if corner not in self.tables:
            self.tables[corner] = handmodel.Tables(self.corners[corner], self.root, self.swap)
        return self.tables[corner]

    def cmfb(self, sizes, corner=CMFB_CORNER):
        """The CMFB loop by hand at the corner of its least margin among the sizing corners, at the spec's load."""
        return handmodel.cmfb_loop(self.table(corner), netlist.render(sizes), c_load=self.load_pf * 1e-12)

    def compensation(self, values, targets, corner=CMFB_CORNER):
        """The MiM per side in pF and the CMFB degeneration in kohm, on a grid over the range of c_comp and
        SEED_DEGENERATION, whose hand CMFB loop at the corner meets the targets (phase margin, gain margin)
        with the least MiM, with the margins it gives; where none meets both, the one that stands furthest
        over them, each relative to its target.

        The phase margin rises with the MiM and the gain margin falls, since the MiM lifts the Q of the
        pole pair of X, nb and the outputs. More degeneration lowers the pairs' transconductance, so the
        loop crosses 0 dB further under the pair and both margins grow. A loop with an unstable pole,
        open or closed, is passed over.
        """
        variable = next(variable for variable in topology.VARIABLES if variable.name == "c_comp")
        found = []
        for r_degen in SEED_DEGENERATION:
            for step in range(COMPENSATION_STEPS + 1):
                c_comp = round(variable.low + (variable.high - variable.low) * step / COMPENSATION_STEPS, 3)
                try:
                    loop = self.cmfb(self.design(dict(values, c_comp=c_comp, r_degen=r_degen)), corner)
                except (handmodel.HandModelError, topology.DesignError, lookup.TableError):
                    continue
                if loop.get("unstable_poles") or loop.get("closed_unstable_poles"):
                    continue
                score = min((loop["pm_deg"] - targets[0]) / targets[0], (loop["gm_db"] - targets[1]) / targets[1])
                found.append((score, c_comp, r_degen, loop["pm_deg"], loop["gm_db"]))
        if not found:
            raise handmodel.HandModelError(f"no MiM from {variable.low:g} to {variable.high:g} pF gives a CMFB loop "
                                           f"that crosses 0 dB at {corner} without an unstable pole")
        # the least MiM that meets both targets, then the least degeneration, since both cost area and the
        # MiM loads the outputs; where none meets them, the one furthest over
        meeting = [item for item in found if item[0] >= 0]
        best = min(meeting, key=lambda item: (item[1], item[2])) if meeting else max(found, key=lambda item: item[0])
        return best[1:]

    def design(self, values):
        return topology.design(values, self.tables["tt"])

    def model(self, sizes, corner="ss_cold"):
        return handmodel.folded_cascode(self.tables[corner], netlist.render(sizes), c_load=self.load_pf * 1e-12)

    def cm_sigma(self, sizes, corner="ss_cold"):
        """Output common-mode sigma in mV by the linear mismatch budget, one ngspice run."""
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gmc_cell.spice"
            path.write_text(netlist.render(sizes))
            _, terms = linear.run(path, self.tables[corner].corner)
        return linear.budget(terms, "cm_mv")[0]


# The prechecks of the stretch rows (offset sigma, area, common-mode sigma) rank a trial: one that
# misses them is still simulated and may still be a candidate, behind those that hold them.
STRETCH_PRECHECKS = ("offset sigma", "area", "cm sigma")


def precheck(hand, trial, limits, cm=True, drawn=False):
    """Size the trial and reject it before simulation if the hand model says that it cannot hold a binding
    row or a design rule (CMFB headroom, current sigma); a stretch precheck that it misses goes to
    trial.stretch_missed, and the trial passes.

    The common-mode sigma costs an ngspice run, so it is taken last and only with cm. With
    drawn, the trial's sizes are taken as they are (the design in place has no variables).
    """
    trial.stretch_missed = []
    try:
        if not drawn:
            trial.sizes = hand.design(trial.values)
        result = hand.model(trial.sizes)
        trial.hand = dict(result.figures)
        trial.hand["current_sigma_pct"] = 100 * handmodel.current_sigma(result)
    except (topology.DesignError, netlist.SizesError, kit.KitError, handmodel.HandModelError,
            lookup.TableError) as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    try:
        trial.hand["area_um2"] = estimate.estimate(netlist.render(trial.sizes)).area
    except LayoutError as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    headroom = [(key, margin) for key, margin, _ in result.headroom if key in handmodel.CMFB_DEVICES]
    key, least = min(headroom, key=lambda item: item[1])
    trial.hand["cmfb_headroom_v"] = least
    checks = (
        ("headroom", least < limits["headroom_v"], (limits["headroom_v"] - least) / limits["headroom_v"],
         f"{key} has {least:.3f} V of Vds - Vdsat at ss_cold (least {limits['headroom_v']:g} V)"),
        ("current sigma", trial.hand["current_sigma_pct"] > limits["current_sigma_pct"],
         trial.hand["current_sigma_pct"] / limits["current_sigma_pct"] - 1,
         f"{trial.hand['current_sigma_pct']:.2f} % by hand (most {limits['current_sigma_pct']:g} %)"),
        ("offset sigma", trial.hand["offset_mv"] > limits["offset_sigma_mv"],
         trial.hand["offset_mv"] / limits["offset_sigma_mv"] - 1,
         f"{trial.hand['offset_mv']:.2f} mV by hand (most {limits['offset_sigma_mv']:g} mV)"),
        ("area", trial.hand["area_um2"] > limits["area_um2"], trial.hand["area_um2"] / limits["area_um2"] - 1,
         f"{trial.hand['area_um2']:.0f} um2 estimated (most {limits['area_um2']:g} um2)"),
    )
    if "cmfb_pm_deg" in limits or "cmfb_gm_db" in limits:
        try:
            loop = hand.cmfb(trial.sizes)
        except (handmodel.HandModelError, lookup.TableError) as error:
            trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
            return False
        trial.hand["cmfb_pm_deg"], trial.hand["cmfb_gm_db"] = pm, gain = loop["pm_deg"], loop["gm_db"]
        # Past the peak of the MiM the broken loop's own pair turns unstable; the bench's .ac then reads
        # a sound margin, so the hand poles decide.
        unstable = loop["unstable_poles"] + loop["closed_unstable_poles"]
        checks += (("cmfb unstable", unstable > 0, float(unstable),
                    f"the hand CMFB loop at {CMFB_CORNER} has {loop['unstable_poles']} unstable poles open and "
                    f"{loop['closed_unstable_poles']} closed"),)
        if "cmfb_pm_deg" in limits:
            checks += (("cmfb margin", pm < limits["cmfb_pm_deg"],
                        (limits["cmfb_pm_deg"] - pm) / limits["cmfb_pm_deg"],
                        f"{pm:.1f} deg of CMFB phase margin by hand at {CMFB_CORNER} "
                        f"(least {limits['cmfb_pm_deg']:g} deg)"),)
        if "cmfb_gm_db" in limits:
            checks += (("cmfb gain margin", gain < limits["cmfb_gm_db"],
                        (limits["cmfb_gm_db"] - gain) / limits["cmfb_gm_db"],
                        f"{gain:.1f} dB of CMFB gain margin by hand at {CMFB_CORNER} "
                        f"(least {limits['cmfb_gm_db']:g} dB)"),)
    for kind, failed, distance, words in checks:
        if failed and kind not in STRETCH_PRECHECKS:
            trial.rejected, trial.reject_kind = f"{kind}: {words}", kind
            trial.reject_distance = sum(max(0.0, item[2]) for item in checks if item[0] not in STRETCH_PRECHECKS)
            return False
    trial.stretch_missed = [(kind, words, distance) for kind, failed, distance, words in checks if failed]
    if not cm:
        return True
    try:
        trial.hand["cm_sigma_mv"] = sigma = hand.cm_sigma(trial.sizes)
    except linear.MismatchError as error:
        trial.rejected, trial.reject_kind, trial.reject_distance = f"not sized: {error}", "sizing", 10.0
        return False
    if sigma > limits["cm_sigma_mv"]:
        trial.stretch_missed.append(("cm sigma", f"{sigma:.2f} mV by hand at ss_cold (most "
                                     f"{limits['cm_sigma_mv']:g} mV)", sigma / limits["cm_sigma_mv"] - 1))
    return True


GAIN_MARGIN_TARGET_DB = 7.0  # the seed's aim for the CMFB gain margin when the spec has no row of it


def _target(spec_data, name, default):
    try:
        return spec_data.row(name).target
    except spec.SpecError:
        return default


def seed_values(hand, spec_data, notes=None):
    """The seed: gm/ID at the middle of each role's range, the seed lengths, the tail current at
    which the hand model gives the UGF target at ss_cold with an allowance for extraction and the
    worst of 30 samples, and the MiM and CMFB degeneration whose hand CMFB loop at ff_hot stands
    furthest over the targets of its phase and gain margins.

    The MiM loads the outputs, so the tail is drawn, then the MiM at that tail, then the tail again.
    notes, a list, takes a line when the MiM that the target needs lies outside the variable's range.
    """
    goal = spec_data.row("unity_gain_frequency").target * SEED_UGF_ALLOWANCE
    values = dict(SEED_VALUES)

    def ugf(tail):
        return hand.model(hand.design(dict(values, i_tail=tail))).figures["ugf_mhz"] - goal

    def tail():
        low, high = SEED_TAIL
        if ugf(high) < 0:
            return high
        if ugf(low) > 0:
            return low
        return round(handmodel.bisect(ugf, low, high, "seed tail current", tolerance=0.05), 2)

    try:
        values["i_tail"] = tail()
        if hasattr(hand, "compensation"):
            targets = (spec_data.row("cmfb_phase_margin").target + SEED_CMFB_ALLOWANCE,
                       _target(spec_data, "cmfb_gain_margin", GAIN_MARGIN_TARGET_DB))
            c_comp, r_degen, pm, gain = hand.compensation(values, targets)
            if notes is not None and (pm < targets[0] or gain < targets[1]):
                notes.append(f"no MiM of the range of c_comp and no degeneration of {SEED_DEGENERATION} kohm gives "
                             f"the hand CMFB loop both {targets[0]:g} deg and {targets[1]:g} dB at {CMFB_CORNER}; the "
                             f"seed takes {c_comp:g} pF and {r_degen:g} kohm, which give {pm:.1f} deg and "
                             f"{gain:.1f} dB, the furthest over both")
            if (c_comp, r_degen) != (values["c_comp"], values["r_degen"]):
                values.update(c_comp=c_comp, r_degen=r_degen)
                values["i_tail"] = tail()
    except (topology.DesignError, netlist.SizesError, handmodel.HandModelError, lookup.TableError) as error:
        raise SizingError(f"the seed cannot be drawn: {error}") from None
    return values
