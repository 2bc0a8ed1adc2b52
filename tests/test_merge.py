# ============================================================================
# test_merge.py  merging parallel fingers of an extraction
# ============================================================================
from pathlib import Path

import pytest

from ermsha import merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def test_swapped_finger_merges_with_its_junctions_swapped():
    text, before, after = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert (before, after) == (5, 3)
    nmos = [words for words in devices(text) if "l=4u" in words][0]
    assert nmos[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "m=2" in nmos
    assert "ad=5e-13" in nmos and "as=6.5e-13" in nmos
    assert "ps=4e-06" in nmos


def test_other_length_stays_apart_and_m_adds_up():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    lengths = sorted(word for words in devices(text) if words[5] == "sg13_lv_nmos"
                     for word in words if word.startswith("l="))
    assert lengths == ["l=2u", "l=4u"]
    pmos = [words for words in devices(text) if words[5] == "sg13_lv_pmos"]
    assert len(pmos) == 1 and pmos[0][-1] == "m=3"


def test_capacitors_and_subcircuit_lines_are_kept():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert "C0 a vss 1.5f" in text and "C1 a b 0.2f" in text
    assert text.splitlines()[1] == ".subckt cell a b g vdd vss"
    assert text.splitlines()[-1] == ".ends cell"


def test_garbled_device_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 a g b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(merge.MergeError):
        merge.merge("X0 a g b vss sg13_lv_nmos w=1q l=1u ad=junk\n")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge.main([str(tmp_path), str(tmp_path / "out"), "ermsha_opamp"])
