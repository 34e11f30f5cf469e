import pytest

from keigm import views


def test_model_compiles(tmp_path):
    osdi = views.compile_model(views.SOURCE / "gmc_cell.va", tmp_path / "gmc_cell.osdi")
    assert osdi.stat().st_size > 0


def test_garbled_model_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text((views.SOURCE / "gmc_cell.va").read_text().replace("endmodule", ""))
    with pytest.raises(views.ViewsError, match="openvaf on .* exited"):
        views.compile_model(source, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_model_without_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(views.ViewsError, match="openvaf is not on PATH"):
        views.compile_model(views.SOURCE / "gmc_cell.va", tmp_path / "gmc_cell.osdi")


def test_views_need_the_netlist(tmp_path):
    with pytest.raises(views.ViewsError, match="gmc_cell.spice is missing"):
        views.build(tmp_path)
