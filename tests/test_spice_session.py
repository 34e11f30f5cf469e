from pathlib import Path

import pytest

from keigm import kit, netlist, spice

ROOT = Path(__file__).parent.parent
BENCHES = ("diff_loop", "cmfb_loop", "op")

DIVIDER = """* divider
.param top=1k
v1 a 0 dc 1
r1 a b {top}
r2 b 0 3k
.end
"""
TAP = "op\necho tap = $&v(b)\n"


def deck(bench, subcircuit, params=None):
    corner = kit.corners()["tt"]
    lines = [f"* {bench} at tt", *corner.library_lines(), f".temp {corner.temp:g}"]
    if params is not None:
        lines.append(netlist.param_lines(params))
    return "\n".join([*lines, subcircuit, (ROOT / "benches" / f"{bench}.sp").read_text()])


def changed(params):
    # input pair at 0.6 times its width, folding sources shorter
    return dict(params, w_m1=0.6 * params["w_m1"], w_m2=0.6 * params["w_m2"], l_m3=5.0, l_m4=5.0)


# cm_error_mv is a difference of two node voltages near 0.5 V, a few uV on the adopted design, so the
# order of the sums moves it by a part in 1e6 of itself or more; 1e-7 mV is 2e-10 of the node
ABSOLUTE = {"cm_error_mv": 1e-7}


def close_to(figures, expected, relative=1e-6):
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=relative, abs=ABSOLUTE.get(name, 0.0)), name


@pytest.fixture(scope="module")
def adopted():
    return netlist.render_parametric(netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml"))


@pytest.fixture(scope="module")
def session(adopted, tmp_path_factory):
    params, subcircuit = adopted
    circuits, controls = {}, {}
    for bench in BENCHES:
        circuits[bench], controls[bench] = spice.split_bench(deck(bench, subcircuit, params))
    with spice.Session(circuits, tmp_path_factory.mktemp("session")) as opened:
        yield opened, controls


@pytest.fixture
def divider(tmp_path):
    with spice.Session({"divider": DIVIDER}, tmp_path, max_runs=3) as opened:
        yield opened


# PERSISTENT AGAINST BATCH

@pytest.mark.parametrize("bench", BENCHES)
def test_second_trial_matches_batch(bench, session, adopted, tmp_path):
    params, subcircuit = adopted
    opened, controls = session
    first = opened.run(bench, changed(params), controls[bench]).figures()
    second = opened.run(bench, params, controls[bench]).figures()

    batch = spice.run(deck(bench, subcircuit, params), tmp_path / "batch").figures()
    close_to(second, batch)
    assert any(abs(first[name] / batch[name] - 1) > 1e-3 for name in batch)


def test_changed_trial_matches_its_batch(session, adopted, tmp_path):
    params, subcircuit = adopted
    opened, controls = session
    trial = opened.run("op", changed(params), controls["op"]).figures()
    close_to(trial, spice.run(deck("op", subcircuit, changed(params)), tmp_path).figures())


@pytest.mark.parametrize("bench", BENCHES)
def test_parametric_deck_matches_rendered_deck(bench, adopted, tmp_path):
    params, subcircuit = adopted
    sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    parametric = spice.run(deck(bench, subcircuit, params), tmp_path / "parametric").figures()
    rendered = spice.run(deck(bench, netlist.render(sizes)), tmp_path / "rendered").figures()
    # one instance with m against m instances orders the sums apart: cm_error_mv moved by 4e-7 of
    # itself before the CMFB loop mend and by 4.3e-6 (21 pV) after it
    close_to(parametric, rendered)


# ONE RUN OF A SESSION

def test_run_log_holds_that_run_only(divider):
    first = divider.run("divider", {"top": 3000}, TAP)
    second = divider.run("divider", {"TOP": 1000}, TAP)
    assert first.figures(["tap"])["tap"] == pytest.approx(0.5, rel=1e-9)
    assert second.figures()["tap"] == pytest.approx(0.75, rel=1e-9)
    assert second.log.count("tap =") == 1
    assert "alterparam" not in second.log


def test_notes_stay_apart_from_the_log(divider):
    run = divider.run("divider", {}, TAP + "echo note > /dev/stderr\necho gain = 2\n")
    assert run.notes == "note\n"
    assert run.figures() == {"tap": pytest.approx(0.75), "gain": 2.0}


# FAILURES

def test_unknown_circuit_is_refused(divider):
    with pytest.raises(spice.SpiceError, match="no circuit 'ladder' in this session"):
        divider.run("ladder", {}, TAP)


def test_unknown_parameter_is_refused(divider):
    with pytest.raises(spice.SpiceError, match="circuit divider has no parameter bottom"):
        divider.run("divider", {"bottom": 1000}, TAP)


def test_parameter_that_is_no_number_is_refused(divider):
    with pytest.raises(spice.SpiceError, match="parameter top is not a number"):
        divider.run("divider", {"top": "1k"}, TAP)


def test_error_in_control_names_folder_circuit_and_line(divider, tmp_path):
    with pytest.raises(spice.SpiceError) as caught:
        divider.run("divider", {}, "op\nprint v(nosuchnode)\n")
    assert str(caught.value) == (f"{tmp_path}: circuit divider: Warning from checkvalid: "
                                 "vector nosuchnode is not available or has zero length.")
    assert divider.run("divider", {}, TAP).figures()["tap"] == pytest.approx(0.75)


def test_missing_vector_fails_a_batch_run_too(tmp_path):
    with pytest.raises(spice.SpiceError, match="vector nosuchnode is not available"):
        spice.run(DIVIDER.replace(".end\n", ".control\nop\nprint v(nosuchnode)\n.endc\n.end\n"), tmp_path)


def test_open_block_is_refused(divider):
    with pytest.raises(spice.SpiceError, match="opens 1 blocks and ends 0"):
        divider.run("divider", {}, "op\nif 1\necho tap = 1\n")


def test_more_runs_than_the_limit_are_refused(divider):
    for _ in range(3):
        divider.run("divider", {}, TAP)
    with pytest.raises(spice.SpiceError, match="3 runs done, the limit of the session is 3"):
        divider.run("divider", {}, TAP)


def test_closed_session_is_refused(divider):
    divider.close()
    with pytest.raises(spice.SpiceError, match="the session is closed"):
        divider.run("divider", {}, TAP)


def test_ngspice_that_ends_closes_the_session(divider):
    with pytest.raises(spice.SpiceError, match="ngspice ended with exit code 3 before the run was done"):
        divider.run("divider", {}, "set noaskquit\nquit 3\n")
    assert divider.closed


def test_circuit_that_fails_to_load_names_it(tmp_path):
    broken = DIVIDER.replace("r2 b 0 3k", "x1 b 0 nosuch")
    with pytest.raises(spice.SpiceError, match="circuit broken: .*unknown subckt"):
        spice.Session({"good": DIVIDER, "broken": broken}, tmp_path)


# BENCHES

def test_bench_splits_into_circuit_and_control():
    circuit, control = spice.split_bench((ROOT / "benches/op.sp").read_text())
    assert circuit.startswith("* op: ") and circuit.endswith("v(xdut.ca)=0.8 v(xdut.cb)=0.8\n\n.end\n")
    assert control.startswith("op\n") and control.endswith("print total_ua cm_error_mv\n")
    assert spice.global_params(circuit) == {"vdd", "cload"}


@pytest.mark.parametrize("text, message", [
    (DIVIDER, "this one has 0 .control and 0 .endc"),
    (DIVIDER.replace(".end\n", ".control\nop\n.endc\n.control\nop\n.endc\n.end\n"), "has 2 .control and 2 .endc"),
    (DIVIDER.replace(".end\n", ".endc\n.control\n.end\n"), ".endc comes before its .control"),
    (DIVIDER.replace(".end\n", ".control\nop\n.endc\nr3 b 0 1k\n.end\n"), "other than one .end: 'r3 b 0 1k'"),
])
def test_garbled_bench_is_refused(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.split_bench(text)


def test_params_inside_a_subcircuit_are_not_global():
    text = "* title\n.param a=1 b = 2\n+ c=3\n.subckt cell x\n.param d=4\n.ends\n.PARAM E=5\n.end\n"
    assert spice.global_params(text) == {"a", "b", "c", "e"}
