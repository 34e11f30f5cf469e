import math
from pathlib import Path

import pytest

from keigm import kit, spice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
CELL = "gmc_macro_aggressor.sp"
CHAIN = "gmc_macro_aggressor_chain.sp"
FIGURES = ("bounce_peak_mv", "diff_peak_mv", "cm_peak_mv")
DIFF_LIMIT_MV = 0.002  # the proposed aggressor row

# the shared supply of benches/aggressor.sp
LBOND = 1e-9
RSHARED = 1.0
RDIGITAL = 0.5
CDECAP = 20e-12
STAGES = 8
STAGE_CURRENT = 100e-6


@pytest.fixture(scope="module")
def models():
    return kit.corners()["tt"].library_lines()


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit.pdk_root()))


def run_aggressor(folder, models, cell=CELL, chain=None, **params):
    """benches/aggressor.sp with the kit's tt models and the behavioural cell after its title line, the test's
    parameters before its control block, and the behavioural chain in place of the kit's library where given."""
    deck = (ROOT / "benches/aggressor.sp").read_text().split("\n")
    if chain:
        deck = [f".include {CASES / chain}" if "sky130_fd_sc_hd.spice" in line else line for line in deck]
    control = deck.index(".control")
    deck[control:control] = [f".param {key}={value}" for key, value in params.items()]
    deck[1:1] = [*models, f".include {CASES / cell}"]
    return spice.run("\n".join(deck), folder, "aggressor.sp").figures(FIGURES)


# BOUNCE

# Each behavioural stage draws stage_current/2 (1 - cos wt) from the digital rail once the chain
# starts. The mean drops over the shared resistance alone, and the tone over the shared R and L
# against the decap behind the digital rail's own resistance. Both fall on VDDA together, so the
# peak is 8 stage_current/2 (R + |Z|): 0.82009 mV at 50 MHz and 1.18254 mV at 250 MHz.
def shared_impedance(frequency, lbond=LBOND, cdecap=CDECAP):
    s = 2j * math.pi * frequency
    return (RSHARED + s * lbond) / (1 + s * cdecap * (RSHARED + RDIGITAL) + s * s * lbond * cdecap)


def bounce_hand_mv(frequency, stage_current=STAGE_CURRENT, lbond=LBOND, cdecap=CDECAP):
    return 1e3 * STAGES * stage_current / 2 * (RSHARED + abs(shared_impedance(frequency, lbond, cdecap)))


# twice the bond wire reads 57 % high at 250 MHz and no decap 3.2 % low, both far past the tolerance
def test_bounce_hand_figures_tell_network_errors_apart():
    assert bounce_hand_mv(250e6, lbond=2 * LBOND) > 1.5 * bounce_hand_mv(250e6)
    assert bounce_hand_mv(250e6, cdecap=1e-18) < 0.97 * bounce_hand_mv(250e6)


@pytest.mark.parametrize("frequency", [50e6, 250e6])
def test_bounce_matches_hand(frequency, models, tmp_path):
    values = run_aggressor(tmp_path, models, chain=CHAIN, kdiff=1e-3, kcm=0.03, offset_v=2e-3,
                           stage_current=STAGE_CURRENT, fclock=frequency)
    assert values["bounce_peak_mv"] == pytest.approx(bounce_hand_mv(frequency), rel=3e-3)
    assert values["diff_peak_mv"] == pytest.approx(1e-3 * bounce_hand_mv(frequency), rel=3e-3)
    assert values["cm_peak_mv"] == pytest.approx(0.03 * bounce_hand_mv(frequency), rel=3e-3)


# START OF THE CHAIN

# The window opens 40 ns after the chain starts: a start-up burst of five times the stage current
# that decays in 4 ns has fallen to 2e-4 of it by then and is not read, while one that decays in
# 20 ns still stands at 0.7 of it and raises the peak.
@pytest.mark.parametrize("burst_tau, read", [("4n", False), ("20n", True)])
def test_window_after_start_up_burst(burst_tau, read, models, tmp_path):
    values = run_aggressor(tmp_path, models, chain=CHAIN, kdiff=1e-3, kcm=0.03, offset_v=0,
                           stage_current=STAGE_CURRENT, fclock=50e6, burst=5, burst_tau=burst_tau)
    if read:
        assert values["bounce_peak_mv"] > 1.2 * bounce_hand_mv(50e6)
    else:
        assert values["bounce_peak_mv"] == pytest.approx(bounce_hand_mv(50e6), rel=3e-3)


# OUTPUTS

# On the kit's inverters the bounce is as measured, and the behavioural cell passes a flat kdiff of
# VDDA to the differential output and kcm to the common mode, so each peak is that share of the
# bounce. The offset and the common mode of 0.5 V plus kcm VDDA stand before the chain starts and
# must come off; a sum in place of the difference, or the reverse, reads kcm against kdiff.
OUTPUT_CASES = {
    "small differential share": {"kdiff": 1e-4, "kcm": 0.03, "offset_v": 0},
    "negative shares with offset": {"kdiff": -1e-3, "kcm": -0.01, "offset_v": 2e-3},
    "differential over common mode": {"kdiff": 0.05, "kcm": 1e-3, "offset_v": -1e-3},
}


@pytest.mark.parametrize("case", OUTPUT_CASES)
def test_outputs_follow_measured_bounce(case, models, tmp_path):
    params = OUTPUT_CASES[case]
    values = run_aggressor(tmp_path, models, **params)
    assert 0.3 < values["bounce_peak_mv"] < 3
    assert values["diff_peak_mv"] == pytest.approx(abs(params["kdiff"]) * values["bounce_peak_mv"], rel=1e-5)
    assert values["cm_peak_mv"] == pytest.approx(abs(params["kcm"]) * values["bounce_peak_mv"], rel=1e-5)


# LIMIT AND BROKEN INPUT

# A flat share of VDDA 2 % either side of the limit over the hand bounce at 50 MHz
@pytest.mark.parametrize("share, over", [(1.02, True), (0.98, False)])
def test_diff_limit_edge(share, over, models, tmp_path):
    kdiff = share * DIFF_LIMIT_MV / bounce_hand_mv(50e6)
    values = run_aggressor(tmp_path, models, chain=CHAIN, kdiff=kdiff, kcm=0.03, offset_v=0,
                           stage_current=STAGE_CURRENT, fclock=50e6)
    assert values["diff_peak_mv"] == pytest.approx(share * DIFF_LIMIT_MV, rel=3e-3)
    assert (values["diff_peak_mv"] > DIFF_LIMIT_MV) == over


# A cell file that is missing or garbled, or a kit without the standard cells, must void the run.
@pytest.mark.parametrize("cell", ["no_such_cell.sp", "garbled"])
def test_broken_cell_fails(cell, models, tmp_path):
    if cell == "garbled":
        (tmp_path / "garbled.sp").write_text(".subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA\n"
                                             "rbad VINP\n.ends gmc_cell\n")
        cell = tmp_path / "garbled.sp"
    with pytest.raises(spice.SpiceError):
        run_aggressor(tmp_path, models, cell=cell, kdiff=1e-3, kcm=0.03, offset_v=0)


def test_missing_standard_cells_fail(models, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        run_aggressor(tmp_path, models, kdiff=1e-3, kcm=0.03, offset_v=0)
