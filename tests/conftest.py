from pathlib import Path

import pytest

from keigm import char, netlist

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")


@pytest.fixture(scope="session")
def adopted_netlist(tmp_path_factory):
    return netlist.write(ROOT / "design/gmc_cell/sizes.toml", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory, adopted_netlist):
    """keigm char at tt on the adopted lengths and finger widths, which also cover tests/cases/two_stage_ota.spice."""
    out = tmp_path_factory.mktemp("char")
    l_specs, w_specs = {}, {}
    for device in DEVICES:
        l_specs[device], w_specs[device] = char.sizes_in_netlist(adopted_netlist, device)
    char.characterise([*DEVICES, char.PASSIVES], ["tt"], l_specs, w_specs, out_dir=out, plots=False)
    return out
