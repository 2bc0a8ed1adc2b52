# ============================================================================
# tests/test_passives.py  passive sections of a corner header
# ============================================================================

import pytest

from ermsha import passives

MODELS = "/kit/models"
HEADER = f"""* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.temp -20
.param vdd=1.08
"""


def test_sections_set_and_devices_kept():
    swapped = passives.swap_passives(HEADER, "bcs")
    assert f".lib {MODELS}/cornerRES.lib res_bcs\n" in swapped
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs\n" in swapped
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs\n" in swapped
    assert "_wcs" not in swapped.split("\n", 1)[1]
    assert swapped.count("mos_ss") == 2
    assert f".lib {MODELS}/cornerDIO.lib dio_ss\n" in swapped
    assert ".temp -20\n.param vdd=1.08\n" in swapped


def test_back_to_the_corner():
    assert passives.swap_passives(passives.swap_passives(HEADER, "bcs"), "wcs") == HEADER


@pytest.mark.parametrize("header", [
    HEADER.replace(f".lib {MODELS}/cornerCAP.lib cap_wcs\n", ""),
    HEADER + f".lib {MODELS}/cornerRES.lib res_typ\n",
    HEADER.replace("cornerHBT.lib hbt_wcs", "cornerHBT.lib"),
    "",
])
def test_missing_or_repeated_section_fails(header):
    with pytest.raises(passives.PassivesError):
        passives.swap_passives(header, "bcs")


def test_unknown_corner_fails():
    with pytest.raises(passives.PassivesError):
        passives.swap_passives(HEADER, "nokit")
