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


# ----------------------------------------------------------------------------
# Stepping transient
# ----------------------------------------------------------------------------

SHUFFLED = [0.1, 0.1, -0.1 / 3, 0.2 / 3, -0.1, 0.1 / 3, -0.2 / 3, 0.0]


def stepping_table(levels, memory=0.0, cubic=0.0, step=0.5e-9):
    """Ideal waveforms of the stepping deck: one level per 400 ns sample.

    The held difference is 4 L + cubic L^3, plus memory times the previous
    held difference.
    """
    period, vdd, middle, reset = 400e-9, 1.2, 0.66, 0.26
    time = np.arange(0.0, len(levels) * period + 10e-9, step)
    phase = np.mod(time, period)
    sample = np.minimum((time // period).astype(int), len(levels) - 1)
    amplify = (phase >= 200e-9) & (phase < 400e-9 - 1e-9)
    after = (time >= period) & (phase < 1e-9)

    held = []
    for k, level in enumerate(levels):
        previous = held[-1] if held else 4 * level
        held.append(4 * level + cubic * level**3 + memory * previous)
    held = np.array(held)
    ending = np.where(after, sample - 1, sample)
    holding = (phase >= 200e-9) | after
    half = np.where(holding, 0.5 * held[ending], 0.0)
    outp = np.where(holding, middle + half, reset)
    outn = np.where(holding, middle - half, reset)
    applied = np.where(phase >= 5e-9, sample, np.maximum(sample - 1, 0))
    dif = np.array(levels)[applied]
    phr = np.where((phase > 1e-9) & (phase < 199e-9), vdd, 0.0)
    hold = np.where(amplify, vdd, 0.0)
    vx = np.full(time.size, reset)
    offset = 150e-6 - 40e-6 * (outp - middle)
    columns = {"time": time, "phr": phr, "hold": hold, "dif": dif, "outp": outp, "outn": outn,
               "vx": vx, "xamp.sp": vx - offset, "xamp.sn": vx - 150e-6 + 40e-6 * (outn - middle)}
    return Table(columns, "time")


def test_least_squares_cubic_recovers_a_known_cubic():
    vo = np.linspace(0.46, 0.86, 7)
    vo = np.concatenate([vo, vo + 0.002])
    offsets = -12e-6 - 70e-6 * (vo - 0.66) + 30e-6 * (vo - 0.66) ** 3
    (c0, c1, c2, c3), residual = model.least_squares_cubic(vo, offsets, 0.66)
    assert c0 == pytest.approx(-12e-6, abs=1e-12)
    assert c1 == pytest.approx(-70e-6, rel=1e-6)
    assert c2 == pytest.approx(0.0, abs=1e-9)
    assert c3 == pytest.approx(30e-6, rel=1e-6)
    assert residual < 1e-12

    noisy = offsets + np.where(np.arange(vo.size) % 2, 1e-6, -1e-6)
    _, residual = model.least_squares_cubic(vo, noisy, 0.66)
    assert 0.5e-6 < residual < 1e-6
    with pytest.raises(model.ModelError):
        model.least_squares_cubic(vo[:4], offsets[:4], 0.66)


def test_staircase_reads_every_sample_after_the_warm_up():
    steps = model.staircase(stepping_table(SHUFFLED))
    assert steps.level == pytest.approx(SHUFFLED[1:], abs=1e-9)
    assert steps.held == pytest.approx(4 * np.array(SHUFFLED[1:]), abs=1e-9)
    assert steps.previous == pytest.approx(4 * np.array(SHUFFLED[:-1]), abs=1e-9)
    assert steps.output[0] == pytest.approx([0.86, 0.46], abs=1e-9)
    assert steps.opamp_input[0, 0] == pytest.approx(150e-6 - 40e-6 * 0.2, abs=1e-9)


@pytest.mark.parametrize("levels", [
    SHUFFLED[:6],                                              # too short
    [0.1, 0.1, -0.1 / 3, 0.2 / 3, -0.1, 0.2 / 3, -0.2 / 3, 0.0],   # a level twice
    [0.05, 0.05, -0.05 / 3, 0.1 / 3, -0.05, 0.05 / 3, -0.1 / 3, 0.0],  # half scale
    [0.1, 0.1, 0.2 / 3, 0.1 / 3, 0.0, -0.1 / 3, -0.2 / 3, -0.1],   # each after the last
])
def test_staircase_fails_when_garbled_or_short(levels):
    with pytest.raises(model.ModelError):
        model.staircase(stepping_table(levels))


def test_staircase_fails_when_the_input_moves_in_amplify():
    table = stepping_table(SHUFFLED)
    moving = (table.time > 1000e-9) & (table.time < 1200e-9)
    table["dif"] = np.where(moving, table["dif"] + 1e-3, table["dif"])
    with pytest.raises(model.ModelError):
        model.staircase(table)


def test_held_transfer_separates_memory_from_the_static_cubic():
    caps = {"cs": 2.4e-12, "cf": 1.8e-12, "cx": 0.6e-12, "csum": 4.9e-12}
    memory, cubic = 400e-6, -0.05
    steps = model.staircase(stepping_table(SHUFFLED, memory=memory, cubic=cubic))
    fit = model.held_transfer(steps, caps, lambda vo: 150e-6 - 40e-6 * (vo - 0.66))
    assert fit["memory_ppm"] == pytest.approx(1e6 * memory, rel=1e-3)
    assert fit["static_c3"] == pytest.approx(cubic / 16, rel=1e-2)
    steady = (4 * steps.level + cubic * steps.level**3) / (1 - memory)
    assert fit["dc"] == pytest.approx(steady, abs=2e-7)


def test_static_hd3_matches_the_spectrum_of_a_sine():
    size, bin_ = 64, 29
    k = np.arange(size)
    cubic = -0.4
    record = 4 * 0.1 * np.sin(2 * np.pi * bin_ * k / size)
    record += cubic * (0.1 * np.sin(2 * np.pi * bin_ * k / size)) ** 3
    levels = np.linspace(-0.1, 0.1, 7)
    dbc, third = model.static_hd3(levels, 4 * levels + cubic * levels**3)
    assert dbc == pytest.approx(sfdr.harmonic_dbc(record, bin_, 3), abs=0.01)
    assert third == pytest.approx(cubic * 0.1**3 / 4)


def test_implied_noise_of_a_known_sndr():
    noise = 160e-6
    sndr = 20 * math.log10(0.2 / math.sqrt(2) / noise)
    assert model.implied_noise(sndr) == pytest.approx(noise, rel=1e-9)
    size, bin_ = 4096, 1857
    k = np.arange(size)
    rng = np.random.default_rng(3)
    record = 2 * (0.2 * np.sin(2 * np.pi * bin_ * k / size) + rng.normal(0, noise, size))
    assert model.implied_noise(sfdr.sndr_db(record, bin_)) == pytest.approx(noise, rel=0.05)


# ----------------------------------------------------------------------------
# Record tolerance
# ----------------------------------------------------------------------------

def test_deck_reltol_replaces_the_one_option_line():
    deck = "* title\n.option method=gear reltol=1e-5 abstol=1e-15\n.tran 2n 1u\n.end\n"
    text, used = model.deck_reltol(deck, "1e-7")
    assert ".option method=gear reltol=1e-7 abstol=1e-15" in text.splitlines()
    assert used == 1e-7
    assert model.deck_reltol(deck)[1] == 1e-5
    with pytest.raises(model.ModelError):
        model.deck_reltol("* title\n.tran 2n 1u\n.end\n", "1e-7")
    with pytest.raises(model.ModelError):
        model.deck_reltol(deck + ".options reltol=1e-4\n", "1e-7")
    with pytest.raises(model.ModelError):
        model.deck_reltol(deck, "0.5")


def test_tolerance_configuration_changes_only_the_sfdr_command(tmp_path):
    source = model.ROOT / "signoff" / "ermsha.toml"
    target = tmp_path / "ermsha_reltol.toml"
    model.tolerance_configuration(source, target, "1e-7", 240)
    original = source.read_text().splitlines()
    written = target.read_text().splitlines()[1:]
    changed = [(old, new) for old, new in zip(original, written) if old != new]
    assert len(written) == len(original)
    assert [new for _, new in changed] == [
        'command = "python3 -m ermsha.model sfdr --reltol 1e-07 --timeout 14100"',
        "minutes    = 240"]
    with pytest.raises((model.ModelError, ValueError)):
        model.tolerance_configuration(source, target, "fast", 240)
