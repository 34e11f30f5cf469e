from pathlib import Path

from keigm import cli

SIZES = Path(__file__).parent.parent / "design/gmc_cell/sizes.toml"


def test_netlist_command_writes_the_cell(tmp_path):
    assert cli.main(["netlist", str(SIZES), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gmc_cell.spice").is_file()


def test_netlist_command_refuses_a_missing_sizes_file(tmp_path, capsys):
    assert cli.main(["netlist", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 2
    assert "missing" in capsys.readouterr().err


def test_layout_command_refuses_a_folder_without_netlist(tmp_path, capsys):
    assert cli.main(["layout", str(tmp_path)]) == 2
    assert "keigm layout:" in capsys.readouterr().err


def test_views_command_refuses_a_folder_without_netlist(tmp_path, capsys):
    assert cli.main(["views", str(tmp_path), "--no-datasheet"]) == 2
    assert "gmc_cell.spice is missing" in capsys.readouterr().err


def test_size_refuses_a_missing_spec(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "none.toml"), "--trials", "0", "--check", "dc_gain"]) == 2
    assert "is missing" in capsys.readouterr().err


def test_size_check_needs_zero_trials(capsys):
    assert cli.main(["size", "specs/gmc_cell.toml", "--trials", "5", "--check", "dc_gain"]) == 2
    assert "--trials 0" in capsys.readouterr().err


def test_size_refuses_another_topology_than_the_spec(tmp_path, capsys):
    text = (SIZES.parent.parent.parent / "specs/gmc_cell.toml").read_text().replace('cmfb = "diff-pair"', 'cmfb = "capacitive"')
    path = tmp_path / "spec.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--trials", "0", "--check", "dc_gain"]) == 2
    assert "names cmfb 'capacitive', not 'diff-pair'" in capsys.readouterr().err


def test_char_refuses_a_corner_outside_the_lock(tmp_path, capsys):
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--L", "1", "--W", "4", "--corners", "tt,nokit_corner",
                     "--out", str(tmp_path)]) == 2
    assert "not a locked corner" in capsys.readouterr().err


def test_char_refuses_an_unknown_device(tmp_path, capsys):
    assert cli.main(["char", "--device", "nokit_fet", "--out", str(tmp_path)]) == 2
    assert "not in the sky130 catalogue" in capsys.readouterr().err


def test_char_refuses_lengths_outside_the_bins(tmp_path, capsys):
    assert cli.main(["char", "--device", "nfet_03v3_nvt", "--L", "0.6:0.908", "--out", str(tmp_path)]) == 2
    assert "outside 0.6 to 0.905" in capsys.readouterr().err


def test_char_from_netlist_refuses_explicit_lengths(tmp_path, capsys):
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--from-netlist", str(tmp_path / "x.spice"),
                     "--L", "1", "--out", str(tmp_path)]) == 2
    assert "drop --L" in capsys.readouterr().err


def test_hand_needs_a_built_netlist(tmp_path, capsys):
    assert cli.main(["hand", str(tmp_path)]) == 2
    assert "make netlist" in capsys.readouterr().err
