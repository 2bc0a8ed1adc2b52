# ============================================================================
# test_breakdown.py  noise breakdown: device switching and inputs
# ============================================================================
import pytest

from ermsha import breakdown

CELLS = """\
.subckt ermsha_opamp inm inp out ib vdd vss
xmpim fd inm tail tail sg13_lv_pmos w=240u l=0.4u ng=20
xmpip fx inp tail tail sg13_lv_pmos w=240u l=0.4u ng=20
xmno out x vss vss sg13_lv_nmos w=16.8u l=0.8u ng=4
.ends ermsha_opamp
.subckt ermsha_amp_net sp sn vss
xmpim sp phr sn vss sg13_lv_nmos w=1u l=0.13u
.ends ermsha_amp_net
"""


def test_named_devices_of_one_subcircuit():
    text = breakdown.silence(CELLS, "ermsha_opamp", ["xmpim", "xmpip"])
    lines = text.splitlines()
    assert lines[1].endswith("sg13_lv_pmos_quiet w=240u l=0.4u ng=20")
    assert lines[2].split()[5] == "sg13_lv_pmos_quiet"
    assert lines[3].split()[5] == "sg13_lv_nmos"
    assert lines[6].split()[5] == "sg13_lv_nmos"


def test_every_device_of_a_subcircuit():
    text = breakdown.silence(CELLS, "ermsha_amp_net", None)
    assert text.count("_quiet") == 1
    assert "sp phr sn vss sg13_lv_nmos_quiet" in text


def test_missing_device_fails():
    with pytest.raises(SystemExit):
        breakdown.silence(CELLS, "ermsha_opamp", ["xmpim", "xmgone"])


def test_unknown_subcircuit_fails():
    with pytest.raises(SystemExit):
        breakdown.silence(CELLS, "ermsha_bias", None)


def test_run_folder_without_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        breakdown.main([str(tmp_path), "--out", str(tmp_path / "out")])
