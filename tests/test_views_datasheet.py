import json
import re
import shutil
from pathlib import Path

import pytest

from keigm.views import datasheet
from keigm.views.datasheet import DatasheetError, Row, Value

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet_run"
MACRO = ROOT / "tests/cases/gmc_macro.sp"


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    shutil.copytree(ROOT / "benches", root / "benches")
    return root


def make(root, out=None, **options):
    options.setdefault("bode", False)
    target = datasheet.write(root / "run", out or root / "views", config=root / "signoff/gmc_cell.toml", root=root,
                             schematic=root / "gmc_cell.spice", **options)
    return target.read_text()


def line_of(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{row}` |")]
    assert len(lines) == 1, text
    return [cell.strip() for cell in lines[0].strip().strip("|").split("|")]


def minimum_row(**changes):
    return Row(**{"name": "gain", "figure": "diff_loop.dc_gain_db", "low": 40.0, "high": None, "unit": "dB",
                  "about": "gain", "stretch": False, "locked": True, "samples": 2, "statistic": "worst"} | changes)


def values(row, pairs):
    return [Value(row, where, value, "dB", "layout", number) for number, (where, value) in enumerate(pairs, 2)]


# WORST

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_both_orders(order):
    pairs = [("tt sample 1", 52.0), ("ss sample 1", 41.5), ("ss sample 2", 47.0)][::order]
    verdict = datasheet.worst(minimum_row(), values("gain", pairs))
    assert (verdict.worst.value, verdict.worst.where, verdict.count) == (41.5, "ss sample 1", 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    row = minimum_row(low=None, high=60.0)
    pairs = [("tt sample 1", 52.0), ("ff sample 3", 58.5), ("ss sample 2", 47.0)][::order]
    verdict = datasheet.worst(row, values("gain", pairs))
    assert (verdict.worst.value, verdict.worst.where) == (58.5, "ff sample 3")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_row_with_both_limits_is_the_nearer_one(order):
    row = minimum_row(low=40.0, high=60.0)
    verdict = datasheet.worst(row, values("gain", [("tt sample 1", 42.0), ("ss sample 1", 59.0)][::order]))
    assert verdict.worst.value == 59.0


def test_worst_refuses_another_unit():
    found = [Value("gain", "tt sample 1", 50.0, "V", "layout", 2)]
    with pytest.raises(DatasheetError, match="line 2: row gain in 'V'"):
        datasheet.worst(minimum_row(), found)


def test_case_picks_the_worst_of_each_row(case):
    text = make(case)
    assert line_of(text, "dc_gain")[3:7] == ["44.25 dB", "ss sample 1", "+4.25 dB", "met"]
    assert line_of(text, "total_current")[3:7] == ["48 uA", "ss sample 2", "+20.0 %", "met"]


# MET AND MISSED

def test_a_row_just_past_its_limit_is_missed():
    row = minimum_row()
    assert datasheet.worst(row, values("gain", [("tt sample 1", 39.999)])).status == "missed"
    assert datasheet.worst(row, values("gain", [("tt sample 1", 40.0)])).status == "met"


def test_case_says_missed(case):
    text = make(case)
    assert line_of(text, "current_margin")[3:7] == ["48 uA", "ss sample 2", "-4.3 %", "missed"]
    assert line_of(text, "input_noise")[3:7] == ["33 nV/rtHz", "ss", "-10.0 %", "missed (stretch)"]
    assert "Row `current_margin` misses its limit." in text
    assert "The stretch row `input_noise` is missed" in text


# MARGIN

def test_margin_at_a_hand_point():
    current = minimum_row(low=None, high=60.0, unit="uA")
    assert datasheet._margin_text(current, 51.175658589) == "+14.7 %"  # (60 - 51.18) / 60
    assert datasheet._margin_text(minimum_row(), 56.2711) == "+16.27 dB"
    assert datasheet._margin_text(minimum_row(unit="deg", low=55.0), 52.5) == "-2.5 deg"


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_a_missing_spec_file_fails(case, name):
    (case / "run/spec" / name).unlink()
    with pytest.raises(DatasheetError, match=rf"{re.escape(name)} is missing"):
        make(case)


@pytest.mark.parametrize("line, message", [
    ("dc_gain,tt sample 3,fifty,dB,layout", "line 16: value 'fifty' is not a number"),
    ("dc_gain,tt sample 3,50.0,dB", "line 16: 4 fields, not 5"),
    ("dc_gain,tt sample 3,nan,dB,layout", "line 16: garbled line"),
])
def test_a_garbled_values_line_fails(case, line, message):
    with (case / "run/spec/values.csv").open("a") as stream:
        stream.write(line + "\n")
    with pytest.raises(DatasheetError, match=message):
        make(case)


def test_a_values_file_without_its_header_fails(case):
    path = case / "run/spec/values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DatasheetError, match="the header is"):
        make(case)


def test_a_garbled_table_line_fails(case):
    path = case / "run/spec/table.md"
    path.write_text(path.read_text().replace("| 44.25 | dB |", "| 44.25 dB |"))
    with pytest.raises(DatasheetError, match="line 3: 7 cells, not 8"):
        make(case)


def test_a_table_that_disagrees_with_the_values_fails(case):
    path = case / "run/spec/table.md"
    path.write_text(path.read_text().replace("| 40 | 48 | missed |", "| 40 | 48 | met |"))
    with pytest.raises(DatasheetError, match="current_margin: spec/table.md says 'met', the values give 'missed'"):
        make(case)
    path.write_text(path.read_text().replace("| 44.25 | dB |", "| 47 | dB |"))
    with pytest.raises(DatasheetError, match="dc_gain: spec/table.md gives the worst as 47"):
        make(case)


def test_a_table_row_outside_the_configuration_fails(case):
    path = case / "run/spec/table.md"
    path.write_text(path.read_text() + "| Slew rate | at least 5 | 7 | V/us | tt | 7 | 9 | met |\n")
    with pytest.raises(DatasheetError, match="'Slew rate', which the configuration does not list"):
        make(case)


def command(case):
    return [str(case / "run"), "--out", str(case / "views"), "--config", str(case / "signoff/gmc_cell.toml"),
            "--root", str(case), "--schematic", str(case / "gmc_cell.spice"), "--no-bode"]


def test_the_command_writes_the_datasheet(case, capsys):
    assert datasheet.main(command(case)) == 0
    assert capsys.readouterr().out == f"wrote {case / 'views/gmc_cell_datasheet.md'}\n"


def test_the_command_fails_with_a_clear_error(case, capsys):
    (case / "run/spec/table.md").unlink()
    assert datasheet.main(command(case)) == 2
    assert re.search(r"^datasheet: .*table\.md is missing", capsys.readouterr().err)
    assert not (case / "views/gmc_cell_datasheet.md").exists()


# ROWS NOT RUN

def test_a_limits_row_without_values_is_printed_as_not_run(case):
    text = make(case)
    assert line_of(text, "aggressor_disturbance")[3:] == ["not in this run", "", "", "not run"]
    assert "Row `aggressor_disturbance` has no value in this run." in text
    assert "4 of 5 rows are in this run." in text


def test_a_row_that_the_table_judges_without_values_fails(case):
    path = case / "run/spec/values.csv"
    path.write_text("".join(line for line in path.open() if not line.startswith("input_noise,")))
    with pytest.raises(DatasheetError, match="spec/table.md judges input_noise, which values.csv holds no value of"):
        make(case)


# THE RUN

def test_the_datasheet_names_its_generator_and_run(case):
    first = make(case, run_name="case run").splitlines()[0]
    assert first.startswith("<!-- generated by keigm/views/datasheet.py from the sign-off run \"case run\", ")
    assert re.search(r"report\.json of \d{4}-\d\d-\d\d \d\d:\d\d UTC, verdict FAIL", first)


def test_a_run_without_report_needs_a_name(case):
    (case / "run/report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json is missing: give the run a name"):
        make(case)
    assert 'from the sign-off run "case run". Regenerate' in make(case, run_name="case run").splitlines()[0]


def test_a_report_without_verdict_fails(case):
    (case / "run/report.json").write_text(json.dumps({"name": "gmc_cell"}))
    with pytest.raises(DatasheetError, match="holds no verdict"):
        make(case)


# PORTS, CONDITIONS AND FIGURES

def test_ports_and_conditions(case):
    text = make(case)
    assert "| VCM | input |" in text and "| VSSA | supply |" in text
    assert "| ss | ss | 1.08 | 85 | high | high |" in text
    assert "VDDA ranges from 1.08 to 1.2 V and the temperature from 27 to 85 C" in text
    assert "The bench decks load each output with 1 pF (cload) to ground and hold VCM at 0.5 V." in text


def test_a_configuration_without_readable_decks_fails(case):
    shutil.rmtree(case / "benches")
    with pytest.raises(DatasheetError, match="no bench deck that could be read"):
        make(case)


def test_a_port_without_a_role_fails(case):
    path = case / "gmc_cell.spice"
    path.write_text(path.read_text().replace("VSSA\n", "VSSA VBIAS\n"))
    with pytest.raises(DatasheetError, match="port VBIAS has no role"):
        make(case)


def test_a_schematic_without_the_cell_fails(case):
    (case / "gmc_cell.spice").write_text("* empty\n")
    with pytest.raises(DatasheetError, match="has no .subckt gmc_cell line"):
        make(case)


def test_figures_without_a_limit_come_from_the_bench_logs(case):
    for folder, line in (("tt_sample_1", "vdd_cm_db = 3.5e+01"), ("ss_sample_1", "vdd_cm_db          =  3.125e+01")):
        (case / "run/spec/psrr" / folder).mkdir(parents=True)
        (case / "run/spec/psrr" / folder / "run.log").write_text(f"diff_gain_db = -1.1e-02\n{line}\n")
    text = make(case)
    assert "| Attenuation from VDDA to the output common mode at 1 MHz, in unity feedback | 31.25 dB | ss sample 1 | " \
           "35 dB | tt sample 1 | 2 |" in text
    assert "| Attenuation from VSSA to the output common mode at 1 MHz, in unity feedback | not in this run |" in text
    assert ("A row of the specification judges peak differential output disturbance while the inverter chain "
            "toggles (`aggressor_disturbance`)") in text


def test_the_swing_note_follows_the_rows_only_where_a_swing_row_is_configured(case):
    assert "The swing rows are judged" not in make(case)
    with (case / "signoff/gmc_cell.toml").open("a") as stream:
        stream.write('\n[[spec]]\nname = "swing_low_supply"\nfigure = "swing.swing_vppd"\nmin = 0.55\nunit = "V"\n'
                     'samples = 2\ncorners = ["ss"]\nabout = "Swing at the 1.08 V corners"\n')
    text = make(case)
    assert datasheet.SWING_NOTE in text
    assert text.index("### Project rows") < text.index(datasheet.SWING_NOTE) < text.index("## Figures without a limit")


def test_a_values_row_without_limit_is_listed_as_a_figure(case):
    with (case / "run/spec/values.csv").open("a") as stream:
        stream.write("aggressor_bounce,tt sample 1,1.5,mV,layout\naggressor_bounce,ss sample 1,1.75,mV,layout\n")
    assert "| `aggressor_bounce` | 1.5 mV | tt sample 1 | 1.75 mV | ss sample 1 | 2 |" in make(case)


def test_model_notes_are_read_from_a_file(case, tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("The model has no noise sources.\n")
    text = make(case, model_notes=notes)
    assert "## What the Verilog-A model leaves out\n\nThe model has no noise sources.\n" in text
    assert datasheet.MODEL_PLACEHOLDER in make(case)


# PLOTS

def test_histograms_are_written(case):
    make(case)
    assert (case / "views/gmc_cell_datasheet_samples.png").read_bytes().startswith(b"\x89PNG")


def test_bode_plots_are_written(case):
    text = make(case, bode=True, netlist=MACRO)
    for name in ("diff_loop", "cmfb_loop"):
        assert (case / f"views/gmc_cell_datasheet_{name}.png").read_bytes().startswith(b"\x89PNG")
    assert "schematic netlist" in text and "| differential loop | tt |" in text
    assert "| common-mode loop | tt |" in text
