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


def test_commands_not_built_exit_non_zero(capsys):
    for name in ("char", "size", "verify", "views"):
        assert cli.main([name]) == 3
        assert "signoff/pending" in capsys.readouterr().err
