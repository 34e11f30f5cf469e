from pathlib import Path

import pytest

from keigm import char, netlist

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
TWO_STAGE = ROOT / "tests/cases/two_stage_ota.spice"
# the design before the CMFB loop mend, whose CMFB loop peaks: tests of the hand model's peaking read it
BEFORE_MEND = ROOT / "tests/cases/sizes_before_cmfb_mend.toml"


@pytest.fixture(scope="session")
def adopted_netlist(tmp_path_factory):
    return netlist.write(ROOT / "design/gmc_cell/sizes.toml", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def before_mend_netlist(tmp_path_factory):
    return netlist.write(BEFORE_MEND, tmp_path_factory.mktemp("netlist_before_mend"))


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory, adopted_netlist, before_mend_netlist):
    """keigm char at tt on the lengths and finger widths of the adopted netlist, the design before the CMFB loop
    mend and tests/cases/two_stage_ota.spice."""
    out = tmp_path_factory.mktemp("char")
    l_specs, w_specs = {}, {}
    for device in DEVICES:
        lengths, widths = set(), set()
        for path in (adopted_netlist, before_mend_netlist, TWO_STAGE):
            if device not in Path(path).read_text():
                continue
            found = char.sizes_in_netlist(path, device)
            lengths.update(found[0].split(","))
            widths.update(found[1].split(","))
        l_specs[device] = ",".join(sorted(lengths, key=float))
        w_specs[device] = ",".join(sorted(widths, key=float))
    char.characterise([*DEVICES, char.PASSIVES], ["tt"], l_specs, w_specs, out_dir=out, plots=False)
    return out
