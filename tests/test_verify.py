import os
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from keigm import cli, verify

ROOT = Path(__file__).resolve().parent.parent

# The stand-in records its arguments a line each, tab-separated, prints two lines and exits with
# FAKE_STATUS_<bench>. With FAKE_GATE set it prints one line and waits for that file, for 5 s at most.
FAKE_SIGNOFF = """#!/bin/sh
for word in "$@"; do printf '%s\\t' "$word"; done >> "$FAKE_LOG"
printf '\\n' >> "$FAKE_LOG"
echo "sim $3 line one"
if [ -n "${FAKE_GATE:-}" ]; then
    tries=0
    while [ ! -e "$FAKE_GATE" ] && [ "$tries" -lt 500 ]; do sleep 0.01; tries=$((tries + 1)); done
    if [ -e "$FAKE_GATE" ]; then echo "sim $3 after the gate"; else echo "sim $3 gave up waiting"; fi
fi
echo "sim $3 line two"
eval "status=\\${FAKE_STATUS_$3:-0}"
exit "$status"
"""

LIMITS = """kind = "analog"
kit = "sky130"
""" + "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 1.2\ntemp = 27\n'
              for name in ("tt", "ss", "ss_cold", "ff", "sf", "fs"))


def _config(project, benches=("alpha", "beta")):
    cell = project.build / "gmc_cell"
    text = (f'include = "{project.limits}"\n\n[[cell]]\nname = "gmc_cell"\nlayout = "{cell}.gds"\n'
            f'schematic = "{cell}.spice"\nports = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"\n')
    text += "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n' for name in benches)
    project.config.write_text(text)


@pytest.fixture
def project(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "calls.log"))
    monkeypatch.delenv("FAKE_GATE", raising=False)

    build = tmp_path / "build" / "gmc_cell"
    build.mkdir(parents=True)
    (build / "gmc_cell.gds").write_bytes(b"\0")
    (build / "gmc_cell.spice").write_text(".subckt gmc_cell\n.ends\n")
    here = SimpleNamespace(root=tmp_path, build=build, log=tmp_path / "calls.log",
                           config=tmp_path / "gmc_cell.toml", limits=tmp_path / "gmc_cell.limits.toml")
    here.limits.write_text(LIMITS)
    _config(here)
    return here


def _calls(project):
    if not project.log.exists():
        return []
    return [line.rstrip("\t").split("\t") for line in project.log.read_text().splitlines()]


def _verify(project, *options):
    return cli.main(["verify", str(project.build), "--config", str(project.config), *options])


# ARGUMENTS

def test_every_bench_gets_the_corners_samples_and_seed(project):
    assert _verify(project, "--corners", "tt,ss,ff,sf,fs", "--mc", "30", "--seed", "3") == 0
    options = ["--corner", "tt,ss,ff,sf,fs", "--samples", "30", "--seed", "3"]
    assert _calls(project) == [["sim", str(project.config), "alpha", *options],
                               ["sim", str(project.config), "beta", *options]]


def test_schematic_is_passed_on(project):
    (project.build / "gmc_cell.gds").unlink()
    assert _verify(project, "--corners", "tt", "--mc", "0", "--schematic") == 0
    assert [call[3:] for call in _calls(project)] == [["--corner", "tt", "--schematic", "--samples", "0"]] * 2


def test_without_options_each_row_keeps_its_own(project):
    assert _verify(project) == 0
    assert _calls(project) == [["sim", str(project.config), "alpha"], ["sim", str(project.config), "beta"]]


def test_out_gives_each_bench_its_own_folder(project):
    assert _verify(project, "--corners", " tt , ss_cold ", "--out", str(project.root / "runs")) == 0
    assert [call[3:] for call in _calls(project)] == [
        ["--corner", "tt,ss_cold", "--out", str(project.root / "runs" / bench)] for bench in ("alpha", "beta")]


def test_benches_are_read_from_the_configuration(project):
    _config(project, ("op", "startup", "psrr"))
    assert _verify(project) == 0
    assert [call[2] for call in _calls(project)] == ["op", "startup", "psrr"]


def test_the_project_configuration_lists_its_benches_and_locked_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    configuration = verify.load("signoff/gmc_cell.toml")
    written = tomllib.loads((ROOT / "signoff/gmc_cell.toml").read_text())
    assert configuration.benches == [bench["name"] for bench in written["bench"]]
    assert {"tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs"} <= set(configuration.corners)
    assert [cell["layout"] for cell in configuration.cells] == ["build/gmc_cell/gmc_cell.gds"]


# OUTPUT AND STATUS

def test_output_of_every_bench_is_shown_in_order(project, capfd):
    assert _verify(project, "--corners", "tt") == 0
    lines = capfd.readouterr().out.splitlines()
    assert lines[0].startswith("== signoff sim ") and lines[0].endswith(" alpha --corner tt")
    assert lines[1:3] == ["sim alpha line one", "sim alpha line two"]
    assert lines[3].endswith(" beta --corner tt")
    assert lines[4:6] == ["sim beta line one", "sim beta line two"]
    assert lines[6] == "keigm verify: signoff sim exited 0 on alpha, 0 on beta"


def test_output_is_streamed_while_signoff_runs(project):
    gate = project.root / "gate"
    environment = os.environ | {"FAKE_GATE": str(gate), "PYTHONPATH": str(ROOT)}
    process = subprocess.Popen([sys.executable, "-m", "keigm", "verify", str(project.build), "--config",
                                str(project.config), "--corners", "tt"],
                               stdout=subprocess.PIPE, text=True, env=environment, cwd=project.root)
    seen = [process.stdout.readline(), process.stdout.readline()]
    gate.touch()
    rest, _ = process.communicate(timeout=30)
    assert seen[1] == "sim alpha line one\n"
    assert rest.splitlines()[0] == "sim alpha after the gate"
    assert process.returncode == 0


@pytest.mark.parametrize("alpha, beta, expected", [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 2, 1), (2, 1, 2), (0, 3, 3)])
def test_first_failing_status_is_returned_after_every_bench(project, monkeypatch, capfd, alpha, beta, expected):
    monkeypatch.setenv("FAKE_STATUS_alpha", str(alpha))
    monkeypatch.setenv("FAKE_STATUS_beta", str(beta))
    assert _verify(project, "--corners", "tt") == expected
    assert [call[2] for call in _calls(project)] == ["alpha", "beta"]
    assert f"exited {alpha} on alpha, {beta} on beta" in capfd.readouterr().out


# REFUSALS BEFORE ANY SIMULATION

def _garble(text):
    def change(project):
        project.config.write_text(text.format(limits=project.limits))
    return change


def _unlink(name):
    def change(project):
        (project.build / name).unlink()
    return change


REFUSALS = {
    "corner outside the lock": (None, ["--corners", "tt,nocorner"], "nocorner not among the locked corners"),
    "no corner": (None, ["--corners", " , "], "--corners names no corner"),
    "negative samples": (None, ["--mc", "-1"], "--mc takes 0"),
    "one sample": (None, ["--mc", "1"], "2 or more samples, not 1"),
    "missing configuration": (lambda project: project.config.unlink(), [], "is missing"),
    "garbled configuration": (_garble('[[bench]\nname = "alpha'), [], "is not valid TOML"),
    "configuration of another kind": (_garble('include = 3\n[[bench]]\nname = "alpha"\n'), [], "include must be"),
    "bench without a name": (_garble('include = "{limits}"\n[[bench]]\ndeck = "x.sp"\n'), [],
                             "every [[bench]] needs a name"),
    "no bench": (_garble('include = "{limits}"\n[[cell]]\nname = "gmc_cell"\n'), [], "names no [[bench]]"),
    "missing include": (_garble('include = "nokit.limits.toml"\n[[bench]]\nname = "alpha"\n'), [],
                        "includes nokit.limits.toml, which is missing"),
    "no layout": (_unlink("gmc_cell.gds"), [], "holds no layout of gmc_cell"),
    "no schematic": (_unlink("gmc_cell.spice"), ["--schematic"], "schematic of gmc_cell"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusals_run_nothing(project, capsys, case):
    change, options, message = REFUSALS[case]
    if change:
        change(project)
    assert _verify(project, *options) == 2
    error = capsys.readouterr().err
    assert error.startswith("keigm verify: ") and message in error
    assert _calls(project) == []


def test_refuses_a_missing_build_folder(project, capsys):
    assert cli.main(["verify", str(project.root / "nobuild"), "--config", str(project.config)]) == 2
    assert "nobuild is missing" in capsys.readouterr().err
    assert _calls(project) == []


def test_refuses_a_folder_that_the_configuration_does_not_name(project, capsys):
    other = project.root / "build" / "other_cell"
    other.mkdir()
    assert cli.main(["verify", str(other), "--config", str(project.config)]) == 2
    assert "places no cell in" in capsys.readouterr().err
    assert _calls(project) == []


def test_refuses_when_signoff_is_not_on_path(project, monkeypatch, capsys):
    empty = project.root / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert _verify(project) == 2
    assert "signoff is not on PATH" in capsys.readouterr().err


# KEIGM LAYOUT: DRAW, THEN SIGNOFF'S DRC, LVS AND EXTRACTION, THEN VERIFY ON THE EXTRACTION

# signoff run exits with FAKE_RUN_STATUS, signoff sim with FAKE_SIM_STATUS_<bench>
FAKE_FLOW = """#!/bin/sh
for word in "$@"; do printf '%s\\t' "$word"; done >> "$FAKE_LOG"
printf '\\n' >> "$FAKE_LOG"
if [ "$1" = run ]; then exit "${FAKE_RUN_STATUS:-0}"; fi
eval "status=\\${FAKE_SIM_STATUS_$3:-0}"
exit "$status"
"""


@pytest.fixture
def drawn(project, monkeypatch):
    (project.root / "bin" / "signoff").write_text(FAKE_FLOW)
    from keigm import layout
    from keigm.layout.geometry import UNIT_UM
    size = SimpleNamespace(width=100 / UNIT_UM, height=120 / UNIT_UM)
    monkeypatch.setattr(layout, "build", lambda build_dir: (SimpleNamespace(size=size, footprints=[1, 2]), {}))
    return project


def _layout(project, *options):
    return cli.main(["layout", str(project.build), "--config", str(project.config), *options])


def test_draw_only_runs_no_signoff(drawn, capsys):
    assert _layout(drawn, "--draw-only") == 0
    assert _calls(drawn) == []
    assert "2 devices, 100.00 x 120.00 um" in capsys.readouterr().out


def test_layout_runs_drc_lvs_pex_then_every_bench_on_the_extraction(drawn):
    assert _layout(drawn) == 0
    config = str(drawn.config)
    assert _calls(drawn) == [
        ["run", config, "--only", "drc,lvs,pex"],
        ["sim", config, "alpha", "--corner", "tt", "--samples", "0", "--seed", "3"],
        ["sim", config, "beta", "--corner", "tt", "--samples", "0", "--seed", "3"],
    ]


def test_failed_signoff_run_stops_before_verify(drawn, monkeypatch):
    monkeypatch.setenv("FAKE_RUN_STATUS", "1")
    assert _layout(drawn) == 1
    assert [call[0] for call in _calls(drawn)] == ["run"]


@pytest.mark.parametrize("alpha, beta", [(0, 4), (4, 0), (3, 4)])
def test_layout_exits_with_the_first_failing_bench(drawn, monkeypatch, alpha, beta):
    monkeypatch.setenv("FAKE_SIM_STATUS_alpha", str(alpha))
    monkeypatch.setenv("FAKE_SIM_STATUS_beta", str(beta))
    assert _layout(drawn) == (alpha or beta)
    assert len(_calls(drawn)) == 3


def test_layout_refuses_an_unknown_corner_before_drawing(drawn, monkeypatch):
    from keigm import layout
    monkeypatch.setattr(layout, "build", lambda build_dir: pytest.fail("drew the layout"))
    assert _layout(drawn, "--corners", "tt,nocorner") == 2
    assert _calls(drawn) == []
