# ============================================================================
# tests/test_model.py  model bench helpers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from ermsha import model, sfdr

CASES = Path(__file__).parent / "cases" / "model"


class Table(dict):
    def __init__(self, columns, scale):
        super().__init__(columns)
        self.scale = scale

    @property
    def time(self):
        return self[self.scale]


# ----------------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------------

def test_compose_inlines_harness_and_drops_listed_cells(tmp_path):
    text = model.compose(CASES / "deck.sp", tmp_path / "header.spice",
                         tmp_path / "cells.spice", {"listed"}, {"cc_w": "70u"})
    lines = text.splitlines()
    assert lines[0].startswith("* deck")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".param cc_w=70u" in lines
    assert "vsup vdd 0 1.2" in lines
    assert not any("listed.sp" in line and "unlisted" not in line for line in lines)
    assert f".include {(CASES / 'unlisted.sp').resolve()}" in lines


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.sp\n.end\n")
    with pytest.raises(model.ModelError):
        model.compose(deck, tmp_path / "h", tmp_path / "n", set())


def test_echoed_reads_the_last_value_and_fails_when_missing():
    log = "cap_s = 1e-12\nother\ncap_s = 2.5e-12\n"
    assert model.echoed(log, "cap_s") == 2.5e-12
    with pytest.raises(model.ModelError):
        model.echoed(log, "cap_f")


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def test_opamp_transfer_gives_the_least_gain_in_range():
    u = np.linspace(-100e-6, 100e-6, 401)
    gain = 10000.0
    vo = 0.66 + gain * u - 2e10 * u**3
    table = Table({"v-sweep": u, "u": u, "vo": np.clip(vo, 0.0, 1.2)}, "v-sweep")
    levels, inputs, least_db = model.opamp_transfer(table, 1.2)
    assert np.all(np.diff(levels) > 0)
    assert least_db < 20 * math.log10(gain)
    assert least_db > 20 * math.log10(gain / 2)
    assert np.interp(0.66, levels, inputs) == pytest.approx(0.0, abs=1e-6)


def test_opamp_transfer_fails_when_the_range_is_not_spanned():
    u = np.linspace(-10e-6, 10e-6, 101)
    table = Table({"v-sweep": u, "u": u, "vo": 0.66 + 1000 * u}, "v-sweep")
    with pytest.raises(model.ModelError):
        model.opamp_transfer(table, 1.2)


def test_leakage_parameters_fit_a_line_over_the_input_range():
    level = np.arange(0.2, 0.6001, 0.01)
    leak = 5e-4 + 1e-4 * (level - 0.4)
    result = model.leakage_parameters(Table({"v-sweep": level, "level": level,
                                             "leak": leak}, "v-sweep"))
    assert result["leak_at_mid"] == pytest.approx(5e-4)
    assert result["leak_slope"] == pytest.approx(1e-4)
    assert result["leakage_pct"] == pytest.approx(100 * (5e-4 + 1e-5))


def test_noise_estimate_grows_with_temperature():
    caps = {"cs": 2.4e-12, "cf": 1.8e-12, "cx": 0.6e-12, "csum": 4.9e-12, "cc": 7.3e-12}
    cold = model.noise_estimate(caps, 0.45, -20)
    hot = model.noise_estimate(caps, 0.45, 85)
    assert 50e-6 < cold < hot < 200e-6


def test_coherent_bin_is_odd_and_near_the_input_frequency():
    assert model._coherent_bin(64) == 29
    bin_ = model._coherent_bin(4096)
    assert bin_ % 2 == 1
    assert math.gcd(bin_, 4096) == 1
    assert abs(bin_ / 4096 - 29 / 64) < 1e-3


# ----------------------------------------------------------------------------
# Spectral figure of the long records
# ----------------------------------------------------------------------------

def test_sndr_of_a_sine_with_known_noise():
    size, bin_ = 4096, 1857
    k = np.arange(size)
    rng = np.random.default_rng(7)
    record = 0.4 * np.sin(2 * np.pi * bin_ * k / size) + rng.normal(0, 100e-6, size)
    expected = 10 * math.log10(0.4**2 / 2 / 100e-6**2)
    assert sfdr.sndr_db(record, bin_) == pytest.approx(expected, abs=0.3)


def test_step_cubic_goes_through_four_points():
    grid = np.array([0.46, 0.56, 0.76, 0.86])
    offsets = -12e-6 - 70e-6 * (grid - 0.66) + 30e-6 * (grid - 0.66) ** 3
    c0, c1, c2, c3 = model.step_cubic(grid, offsets, 0.66)
    assert c0 == pytest.approx(-12e-6, abs=1e-12)
    assert c1 == pytest.approx(-70e-6, rel=1e-6)
    assert c2 == pytest.approx(0.0, abs=1e-9)
    assert c3 == pytest.approx(30e-6, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.step_cubic(grid[:3], offsets[:3], 0.66)
