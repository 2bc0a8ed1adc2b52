# ============================================================================
# tests/test_crossings.py  crossing corners, deck rewrite and log parsers
# ============================================================================

import tomllib

import pytest

from conftest import ROOT
from ermsha import crossings

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

@pytest.fixture
def config(tmp_path):
    path = crossings.write_config(ROOT, tmp_path / "ermsha.toml")
    return tomllib.loads(path.read_text())


def test_config_keeps_project_entries(config):
    project = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    assert config["include"] == project["include"]
    assert config["bench"] == project["bench"]
    assert config["cell"] == project["cell"]


def test_crossing_corners(config):
    corners = {entry["name"]: entry for entry in config["corner"]}
    assert list(corners) == ["slow_cold", "ff_hot_low", "ss_bcs", "ff_wcs", "ff_cold_vx_low"]
    assert corners["ff_hot_low"] == {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 85,
                                     "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert (corners["ss_bcs"]["process"], corners["ss_bcs"]["res"]) == ("ss", "bcs")
    assert (corners["ff_wcs"]["process"], corners["ff_wcs"]["vdd"], corners["ff_wcs"]["cap"]) == ("ff", 1.32, "wcs")


def test_slow_cold_equals_locked_corner(config):
    limits = tomllib.loads((ROOT / "signoff/ermsha.limits.toml").read_text())
    locked = next(entry for entry in limits["corner"] if entry["name"] == "ss_cold")
    crossing = next(entry for entry in config["corner"] if entry["name"] == "slow_cold")
    assert {**crossing, "name": "ss_cold"} == locked


def test_vx_low_crossing_sits_at_bottom_of_supply(config):
    corner = next(entry for entry in config["corner"] if entry["name"] == "ff_cold_vx_low")
    assert (corner["process"], corner["temp"], corner["res"]) == ("ff", -20, "bcs")
    assert 0.217 * corner["vdd"] == pytest.approx(0.234, abs=1e-3)


# ----------------------------------------------------------------------------
# Block deck rewrite
# ----------------------------------------------------------------------------

def test_rewrite_corner_lines():
    deck = crossings.rewrite_corner(read("crossings_block.sp"), "ss_bcs")
    assert ".param vdd=1.08\n" in deck
    assert ".temp 85\n" in deck
    assert "cornerMOSlv.lib mos_ss\n" in deck
    assert "cornerCAP.lib cap_bcs\n" in deck
    assert "cornerRES" not in deck


def test_rewrite_adds_capacitor_library():
    deck = read("crossings_block.sp").replace("cornerCAP.lib cap_typ", "cornerRES.lib res_typ")
    deck = crossings.rewrite_corner(deck, "ff_wcs")
    assert "cornerMOSlv.lib mos_ff\n.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs\n" in deck
    assert "cornerRES.lib res_wcs\n" in deck


def test_rewrite_needs_temperature_line():
    deck = read("crossings_block.sp").replace(".temp 27\n", "")
    with pytest.raises(ValueError, match="temp"):
        crossings.rewrite_corner(deck, "ss_bcs")


# ----------------------------------------------------------------------------
# Log parsers
# ----------------------------------------------------------------------------

def test_signoff_figures_and_rows():
    outcome = crossings.parse_signoff(read("crossings_signoff.log"), "pm")
    assert dict(outcome.figures)["reset_deg"] == pytest.approx(75.113)
    assert len(outcome.figures) == 5
    assert outcome.rows[0][:2] == ("pm_amplify", "met")
    assert not outcome.fault


def test_signoff_stopped_run_is_a_fault():
    outcome = crossings.parse_signoff(read("crossings_stopped.log"), "startup")
    assert "Timestep too small" in outcome.fault
    assert outcome.figures == []


def test_signoff_other_bench_is_missing():
    outcome = crossings.parse_signoff(read("crossings_signoff.log"), "noise")
    assert outcome.fault == "signoff printed no line for the bench"


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="track_uv"):
        crossings.parse_signoff(read("crossings_garbled.log"), "noise")


def test_block_figures():
    outcome = crossings.parse_block(read("crossings_block.log"), read("crossings_block.sp"))
    assert outcome.figures == [("target.1", 0.43), ("supply_ua.1", 1200.0), ("target.2", 0.88),
                               ("supply_ua.2", 1200.0), ("ron", 1000.0)]
    assert not outcome.flags and not outcome.fault


def test_block_flag_and_missing_print():
    log = read("crossings_block.log").replace("ron = 1.000000e+03\n", "error: supply above 2 mA\n")
    outcome = crossings.parse_block(log, read("crossings_block.sp"))
    assert outcome.flags == ["error: supply above 2 mA"]
    assert outcome.fault == "no value printed for ron"


def test_block_failed_measure_is_no_fault():
    log = read("crossings_block.log").replace("ron = ", "Error: measure  t_upper  when(WHEN) : out of interval\nron = ")
    assert not crossings.parse_block(log, read("crossings_block.sp")).fault


def test_block_nonzero_exit_is_a_fault():
    outcome = crossings.parse_block(read("crossings_block.log"), read("crossings_block.sp"), returncode=1)
    assert outcome.fault == "ngspice exited with 1"
