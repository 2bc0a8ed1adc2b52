# ============================================================================
# tests/test_model.py  model bench helpers
# ============================================================================

import math
import os
import time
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

# Stretches of the sine as (samples, phase at the first sampling edge in
# degrees, phase rate over the record's). The first sample of each is its
# warm-up. The deck runs the record's own sine, each sample 163.125 degrees
# after the one before.
STEP = 163.125
RECORD_PATH = [(11, -STEP, 1.0)]
OFF_PATH = RECORD_PATH + [(6, 10.0, 0.5)]
ONE_SIZE = [(2, theta - rate * STEP, rate) for theta, rate in [
    (0, 1.0), (180, 1.0), (60, 2.0), (120, 2.0), (-60, 2.0), (240, 2.0), (30, 2 / math.sqrt(3)),
    (150, 2 / math.sqrt(3)), (-30, 2 / math.sqrt(3)), (210, 2 / math.sqrt(3))]]
OMEGA = 2 * math.pi * 1.1328125e6


def stepping_table(levels, segments=RECORD_PATH, memory=0.0, cubic=0.0, terms=None,
                   track_lag=None, step=0.5e-9):
    """Ideal waveforms of the stepping deck: one level per 400 ns sample, then the sine.

    The input is 0.1 sin(ph). The held difference is 4 L + cubic L^3 plus
    memory times the previous held difference, plus the slope and even terms
    in volts, named as model.SLOPE_TERMS and model.EVEN_TERMS, of L, S and C
    at the sampling edge scaled to 0.1 V, 0.712 V/us and 5.07 V/us^2, plus
    the lag of a track whose time constant is track_lag(v).
    """
    terms = dict.fromkeys(model.SLOPE_TERMS + model.EVEN_TERMS, 0.0) | (terms or {})
    period, vdd, middle, reset = 400e-9, 1.2, 0.66, 0.26
    count = len(levels) + sum(samples for samples, _, _ in segments)
    time = np.arange(0.0, count * period + 10e-9, step)
    phase = np.mod(time, period)
    sample = np.minimum((time // period).astype(int), count - 1)
    amplify = (phase >= 200e-9) & (phase < 400e-9 - 1e-9)
    after = (time >= period) & (phase < 1e-9)
    phr = np.where((phase > 1e-9) & (phase < 199e-9), vdd, 0.0)
    hold = np.where(amplify, vdd, 0.0)

    # Input phase, each level's from 5 ns into its track phase, each stretch
    # of the sine linear from 5 ns into its first track phase
    applied = np.where(phase >= 5e-9, sample, np.maximum(sample - 1, 0))
    angle = np.zeros(time.size)
    rates = [0.0] * len(levels)
    for k, value in enumerate(levels):
        angle[applied == k] = math.asin(value / 0.1)
    first = len(levels)
    for samples, start, rate in segments:
        mine = (applied >= first) & (applied < first + samples)
        edge = first * period + 199e-9
        angle[mine] = math.radians(start) + rate * OMEGA * (time[mine] - edge)
        rates += [rate] * samples
        first += samples
    dif = 0.1 * np.sin(angle)

    # Held differences from the level, slope and curvature at each sampling edge
    opens = sfdr.edge_times(time, phr, 0.5 * vdd, "falling")
    held = []
    for k in range(count):
        at_edge = float(np.interp(opens[k], time, angle))
        level = 0.1 * math.sin(at_edge)
        scaled, slope = math.sin(at_edge), math.cos(at_edge) * rates[k]
        columns = {"slope": slope, "curvature": -scaled * rates[k]**2, "slope3": slope**3,
                   "level_slope2": scaled * slope**2, "slope_level2": slope * scaled**2,
                   "sine_offset": float(rates[k] > 0), "slope2": slope**2,
                   "level_slope": scaled * slope}
        value = 4 * level + cubic * level**3 + sum(terms[name] * columns[name] for name in terms)
        if track_lag:
            plus, minus = track_lag(0.4 + level), track_lag(0.4 - level)
            value += 2 * (-(plus + minus) * slope * model.FULL_SLOPE
                          + (plus**2 + minus**2) * columns["curvature"] * model.FULL_SLOPE**2 / 0.1)
        held.append(value + memory * (held[-1] if held else 4 * level))
    held = np.array(held)

    ending = np.where(after, sample - 1, sample)
    holding = (phase >= 200e-9) | after
    half = np.where(holding, 0.5 * held[ending], 0.0)
    outp = np.where(holding, middle + half, reset)
    outn = np.where(holding, middle - half, reset)
    vx = np.full(time.size, reset)
    offset = 150e-6 - 40e-6 * (outp - middle)
    columns = {"time": time, "phr": phr, "hold": hold, "dif": dif, "ph": angle, "outp": outp,
               "outn": outn, "vx": vx, "xamp.sp": vx - offset,
               "xamp.sn": vx - 150e-6 + 40e-6 * (outn - middle)}
    return Table(columns, "time")


CAPS = {"cs": 2.4e-12, "cf": 1.8e-12, "cx": 0.6e-12, "csum": 4.9e-12}


def opamp_line(vo):
    return 150e-6 - 40e-6 * (vo - 0.66)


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
    dc = steps.steady
    assert dc.sum() == 7 and (~dc).sum() == 10
    assert steps.level[dc] == pytest.approx(SHUFFLED[1:], abs=1e-9)
    assert steps.held[dc] == pytest.approx(4 * np.array(SHUFFLED[1:]), abs=1e-9)
    assert steps.previous[:7] == pytest.approx(4 * np.array(SHUFFLED[:-1]), abs=1e-9)
    assert steps.output[0] == pytest.approx([0.86, 0.46], abs=1e-9)
    assert steps.opamp_input[0, 0] == pytest.approx(150e-6 - 40e-6 * 0.2, abs=1e-9)


def test_staircase_reads_level_and_slope_at_the_sampling_edge():
    steps = model.staircase(stepping_table(SHUFFLED))
    moving = ~steps.steady

    # The synthetic edge lies 0.25 ns off the sine's own
    expected = np.radians(STEP * np.arange(10)) - OMEGA * 0.25e-9
    assert steps.level[moving] == pytest.approx(0.1 * np.sin(expected), abs=1e-9)
    assert steps.slope[moving] == pytest.approx(0.1 * OMEGA * np.cos(expected), rel=1e-6)
    assert steps.curvature[moving] == pytest.approx(-OMEGA**2 * steps.level[moving], rel=1e-9)
    assert steps.slope[moving][:2] == pytest.approx([model.FULL_SLOPE, -0.957 * model.FULL_SLOPE],
                                                    rel=1e-3)
    assert steps.previous[moving][1:] == pytest.approx(steps.held[moving][:-1], abs=1e-12)
    assert model.FULL_SLOPE == pytest.approx(0.712e6, rel=1e-3)


def test_staircase_leaves_out_the_first_sample_of_each_stretch():
    steps = model.staircase(stepping_table(SHUFFLED, OFF_PATH))
    assert (~steps.steady).sum() == 10 + 5
    assert np.sum(np.abs(steps.slope) < 0.5 * model.FULL_SLOPE) >= 5


@pytest.mark.parametrize("levels, segments", [
    (SHUFFLED[:6], RECORD_PATH),                                            # too short
    ([0.1, 0.1, -0.1 / 3, 0.2 / 3, -0.1, 0.2 / 3, -0.2 / 3, 0.0], RECORD_PATH),   # a level twice
    ([0.05, 0.05, -0.05 / 3, 0.1 / 3, -0.05, 0.05 / 3, -0.1 / 3, 0.0],      # half scale
     [(11, -STEP / 2, 0.5)]),
    ([0.1, 0.1, 0.2 / 3, 0.1 / 3, 0.0, -0.1 / 3, -0.2 / 3, -0.1], RECORD_PATH),   # in order
    (SHUFFLED, [(5, -STEP, 1.0)]),                                          # too few on the sine
    (SHUFFLED, [(2, theta - STEP, 1.0) for theta in range(-80, 80, 16)]),  # rising only
    (SHUFFLED, [(2, theta - STEP, 1.0) for theta in range(5, 175, 17)]),   # levels >= 0
    (SHUFFLED, [(11, -2 * STEP, 2.0)]),                                     # steeper than the sine
])
def test_staircase_fails_when_garbled_or_short(levels, segments):
    with pytest.raises(model.ModelError):
        model.staircase(stepping_table(levels, segments))


def test_staircase_fails_when_the_input_moves_in_amplify():
    table = stepping_table(SHUFFLED)
    moving = (table.time > 1100e-9) & (table.time < 1200e-9)
    table["ph"] = np.where(moving, table["ph"] + 0.01, table["ph"])
    table["dif"] = 0.1 * np.sin(table["ph"])
    with pytest.raises(model.ModelError):
        model.staircase(table)


def test_staircase_fails_without_the_phase_or_off_it():
    table = stepping_table(SHUFFLED)
    del table["ph"]
    with pytest.raises(model.ModelError):
        model.staircase(table)
    table = stepping_table(SHUFFLED)
    table["dif"] = table["dif"] + 1e-4
    with pytest.raises(model.ModelError):
        model.staircase(table)


def test_held_transfer_separates_memory_from_the_static_cubic():
    memory, cubic = 400e-6, -0.05
    steps = model.staircase(stepping_table(SHUFFLED, memory=memory, cubic=cubic))
    fit = model.held_transfer(steps, CAPS, opamp_line)
    assert fit["memory_ppm"] == pytest.approx(1e6 * memory, rel=1e-3)
    assert fit["static_c3"] == pytest.approx(cubic / 16, rel=1e-2)
    steady = (4 * steps.level[steps.steady] + cubic * steps.level[steps.steady]**3) / (1 - memory)
    assert fit["dc"] == pytest.approx(steady, abs=2e-7)
    assert fit["slope_size"]["slope3"] == pytest.approx(0.0, abs=1e-9)


# Slope terms in volts at the record's full level and slope
TERMS = {"slope": -48e-3, "curvature": 4.8e-3, "slope3": -7e-6, "level_slope2": 2e-6,
         "slope_level2": 3e-6}


def flipped(terms, factor):
    return {name: value * factor.get(name, 1.0) for name, value in terms.items()}


@pytest.mark.parametrize("terms", [
    TERMS,
    flipped(TERMS, {"slope3": -1.0, "level_slope2": -1.0}),
    flipped(TERMS, {"slope3": 2.0, "slope_level2": -2.0}),
])
def test_held_transfer_recovers_every_slope_term_off_the_path(terms):
    steps = model.staircase(stepping_table(SHUFFLED, OFF_PATH, memory=20e-6, cubic=-0.05,
                                           terms=terms))
    fit = model.held_transfer(steps, CAPS, opamp_line)
    assert fit["slope_kept"] == list(model.SLOPE_TERMS + model.EVEN_TERMS)
    for name in model.SLOPE_TERMS:
        assert fit["slope_size"][name] == pytest.approx(terms[name], rel=1e-3), name
    assert fit["slope_c1"] == pytest.approx(terms["slope"] / model.FULL_SLOPE, rel=1e-3)
    assert fit["slope_c2"] == pytest.approx(terms["slope_level2"] / (model.FULL_SLOPE * 0.01),
                                            rel=1e-3)
    assert fit["slope_c3"] == pytest.approx(terms["slope3"] / model.FULL_SLOPE**3, rel=1e-3)
    assert fit["slope_c4"] == pytest.approx(terms["level_slope2"] / (0.1 * model.FULL_SLOPE**2),
                                            rel=1e-3)
    assert fit["slope_third_cosine"] == pytest.approx(
        0.25 * (terms["slope3"] - terms["slope_level2"]), rel=1e-3)
    assert fit["slope_third_sine"] == pytest.approx(-0.25 * terms["level_slope2"], rel=1e-3)
    assert fit["memory_ppm"] == pytest.approx(20.0, rel=1e-2)
    assert fit["static_c3"] == pytest.approx(-0.05 / 16, rel=1e-2)


def test_held_transfer_folds_slope_level2_on_the_record_path():
    steps = model.staircase(stepping_table(SHUFFLED, memory=20e-6, terms=TERMS))
    fit = model.held_transfer(steps, CAPS, opamp_line)

    # On the path S L^2 = S - S^3 in the record's scale
    assert "slope_level2" not in fit["slope_kept"]
    assert fit["slope_share"]["slope_level2"] < model.SEPARATION
    size = fit["slope_size"]
    assert size["slope"] == pytest.approx(TERMS["slope"] + TERMS["slope_level2"], rel=1e-3)
    assert size["slope3"] == pytest.approx(TERMS["slope3"] - TERMS["slope_level2"], rel=1e-3)
    assert size["level_slope2"] == pytest.approx(TERMS["level_slope2"], rel=1e-3)
    assert size["curvature"] == pytest.approx(TERMS["curvature"], rel=1e-3)
    assert size["slope_level2"] == 0.0
    assert fit["slope_third_cosine"] == pytest.approx(
        0.25 * (TERMS["slope3"] - TERMS["slope_level2"]), rel=1e-3)
    assert fit["slope_t"]["slope3"] > 100


def test_held_transfer_keeps_even_terms_out_of_the_odd_ones():
    even = {"sine_offset": -8e-6, "slope2": 3e-6, "level_slope": -2e-6}
    steps = model.staircase(stepping_table(SHUFFLED, memory=20e-6, terms=TERMS | even))
    fit = model.held_transfer(steps, CAPS, opamp_line)
    for name, value in even.items():
        assert fit["slope_size"][name] == pytest.approx(value, rel=1e-3), name
    assert fit["slope_size"]["level_slope2"] == pytest.approx(TERMS["level_slope2"], rel=1e-3)
    assert fit["slope_third_cosine"] == pytest.approx(
        0.25 * (TERMS["slope3"] - TERMS["slope_level2"]), rel=1e-3)


def lag(level):
    return 16e-9 * (1 + 0.5 * (level - 0.4) ** 2)


def test_track_response_of_a_fixed_lag():
    steps = model.staircase(stepping_table(SHUFFLED))
    native = model.track_response(steps, 2.0, lambda level: np.full_like(level, 16e-9))
    expected = 2.0 * (-2 * 16e-9 * steps.slope + 2 * (16e-9) ** 2 * steps.curvature)
    assert native == pytest.approx(expected, rel=1e-12)
    assert native[steps.steady] == pytest.approx(0.0, abs=1e-15)
    assert np.max(np.abs(native)) == pytest.approx(4 * 16e-9 * model.FULL_SLOPE, rel=0.02)


def test_held_transfer_takes_the_model_track_lag_out():
    steps = model.staircase(stepping_table(SHUFFLED, terms=TERMS, track_lag=lag))
    fit = model.held_transfer(steps, CAPS, opamp_line, lag)
    for name in ("slope", "curvature", "slope3", "level_slope2"):
        expected = TERMS[name] + (TERMS["slope_level2"] if name == "slope" else 0.0)
        expected -= TERMS["slope_level2"] if name == "slope3" else 0.0

        # The opamp's finite gain acts on the lag as on the level
        assert fit["slope_size"][name] == pytest.approx(expected, rel=1e-2), name

    # Left in, the lag's level dependence would pass for a cubic slope term
    fit = model.held_transfer(steps, CAPS, opamp_line)
    assert abs(fit["slope_size"]["slope3"] - TERMS["slope3"] + TERMS["slope_level2"]) > 1e-6


def test_held_transfer_gives_the_slope_terms_standard_errors():
    steps = model.staircase(stepping_table(SHUFFLED, terms=TERMS))
    steps.held = steps.held + np.where(np.arange(steps.held.size) % 2, 0.3e-6, -0.3e-6)
    fit = model.held_transfer(steps, CAPS, opamp_line)
    assert 2 < fit["slope_t"]["slope3"] < 100
    assert fit["slope_t"]["slope"] > 1000
    assert 0.01e-6 < fit["sine_residual"] < 0.3e-6


def test_held_transfer_refuses_samples_of_one_slope_size():
    steps = model.staircase(stepping_table(SHUFFLED, ONE_SIZE, terms=TERMS))
    assert np.abs(steps.slope[~steps.steady]) == pytest.approx(model.FULL_SLOPE, rel=1e-2)
    with pytest.raises(model.ModelError, match="slope3"):
        model.held_transfer(steps, CAPS, opamp_line)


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


def test_third_parts_split_the_record_as_the_fits_sign_them():
    moments = (np.arange(64) * 400e-9 + 123.4e-9)
    theta = OMEGA * moments
    level, slope = np.sin(theta), np.cos(theta)
    cubic, level_slope2, slope3 = -0.4, 2e-6, -7e-6
    static = 4 * 0.1 * level + cubic * (0.1 * level) ** 3
    sine, cosine = model.third_parts(static, moments)
    assert sine == pytest.approx(model.static_hd3(np.linspace(-0.1, 0.1, 7), 4 * np.linspace(
        -0.1, 0.1, 7) + cubic * np.linspace(-0.1, 0.1, 7) ** 3)[1], rel=1e-6)
    assert cosine == pytest.approx(0.0, abs=1e-12)

    # Slope terms as held_transfer returns them
    steps = model.staircase(stepping_table(SHUFFLED, OFF_PATH, terms={
        "level_slope2": level_slope2, "slope3": slope3}))
    fit = model.held_transfer(steps, CAPS, opamp_line)
    record = 4 * 0.1 * level + level_slope2 * level * slope**2 + slope3 * slope**3
    sine, cosine = model.third_parts(record, moments)
    assert sine == pytest.approx(fit["slope_third_sine"], rel=1e-3)
    assert cosine == pytest.approx(fit["slope_third_cosine"], rel=1e-3)
    assert sine == pytest.approx(-0.5e-6, rel=1e-6)
    assert cosine == pytest.approx(-1.75e-6, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.third_parts(record[:10], moments[:10])
    with pytest.raises(model.ModelError):
        model.third_parts(record, moments[:-1])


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
        'command    = "python3 -m ermsha.model sfdr --reltol 1e-07 --timeout 13800"',
        "minutes    = 240"]
    with pytest.raises((model.ModelError, ValueError)):
        model.tolerance_configuration(source, target, "fast", 240)


def test_params_configuration_changes_only_the_model_command(tmp_path):
    source = model.ROOT / "signoff" / "ermsha.toml"
    target = tmp_path / "ermsha_params.toml"
    model.params_configuration(source, target, 40)
    original = source.read_text().splitlines()
    written = target.read_text().splitlines()[1:]
    changed = [(old, new) for old, new in zip(original, written) if old != new]
    assert len(written) == len(original)
    assert [new for _, new in changed] == ['command = "python3 -m ermsha.model params"',
                                           "minutes = 40"]
    with pytest.raises(model.ModelError):
        model.params_configuration(CASES / "deck.sp", target, 40)


def test_sfdr_time_limits_are_explicit_and_consistent():
    timeout, minutes = model.sfdr_timeout((model.ROOT / "signoff" / "ermsha.toml").read_text())
    assert timeout >= 2 * 2500
    assert timeout + model.AFTER_RECORD <= 60 * minutes
    bare = '[[bench]]\nname = "sfdr"\ncommand = "python3 -m ermsha.model sfdr"\nminutes = 60\n'
    with pytest.raises(model.ModelError):
        model.sfdr_timeout(bare)
    with pytest.raises(model.ModelError):
        model.sfdr_timeout(bare.replace("sfdr", "model"))


# ----------------------------------------------------------------------------
# Record beside the block decks
# ----------------------------------------------------------------------------

# Stands in for ngspice: the deck's title line says what the run does
FAKE_NGSPICE = """#!/bin/sh
title=$(head -n 1 "$2")
case "$title" in
  *fails*)  echo "doing analysis"; exit 1 ;;
  *errors*) echo "Error: no such vector v(out)"; exit 0 ;;
  *slow*)   sleep 30; exit 0 ;;
  *)        echo "record done"; exit 0 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    runs = tmp_path / "runs"
    runs.mkdir()
    return runs


def test_beside_gives_the_record_log_and_the_work(fake_ngspice):
    record = model.DeckRun("sfdr", "* record\n.end\n", fake_ngspice, 20)
    log, result = model.beside(record, lambda: 42)
    assert "record done" in log
    assert result == 42
    assert (fake_ngspice / "sfdr.log").read_text() == log


@pytest.mark.parametrize("title", ["* record fails", "* record errors"])
def test_beside_fails_when_the_record_fails(fake_ngspice, title):
    record = model.DeckRun("sfdr", f"{title}\n.end\n", fake_ngspice, 20)
    with pytest.raises(model.ModelError):
        model.beside(record, lambda: 42)


def test_beside_stops_the_record_when_the_work_fails(fake_ngspice):
    record = model.DeckRun("sfdr", "* record slow\n.end\n", fake_ngspice, 60)

    def work():
        raise model.ModelError("amp_step: ngspice exited with 1")

    started = time.monotonic()
    with pytest.raises(model.ModelError, match="amp_step"):
        model.beside(record, work)
    assert record.process.poll() is not None
    assert time.monotonic() - started < 10


def test_record_time_out_counts_from_its_start(fake_ngspice):
    record = model.DeckRun("sfdr", "* record slow\n.end\n", fake_ngspice, 1.5)
    started = time.monotonic()
    with pytest.raises(model.ModelError, match="ran over"):
        model.beside(record, lambda: time.sleep(1.0))
    assert 1.4 < time.monotonic() - started < 10
    assert record.process.poll() is not None


def test_deck_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        model.DeckRun("sfdr", "* record\n.end\n", tmp_path, 20)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def test_model_bench_runs_the_dc_decks_alone(tmp_path, monkeypatch):
    from conftest import write_wrdata

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", 1.2), ("SIGNOFF_TEMP", 85)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(model, "spiceinit", lambda folder: None)
    ran = []

    def run(self, name, deck, params=None):
        ran.append(name)
        if name == "opamp_dc":
            u = np.linspace(-100e-6, 100e-6, 401)
            write_wrdata(self.folder / "opamp_dc.dat", {
                "v-sweep": u, "u": u, "vo": np.clip(0.66 + 8000 * u, 0.0, 1.2)})
            return "opamp_vx = 0.2604\n"
        level = np.arange(0.2, 0.6001, 0.01)
        write_wrdata(self.folder / "tr_reset.dat", {
            "v-sweep": level, "level": level, "leak": 6.5e-3 + 0 * level})
        return "".join(f"track_lag {v:.2f} {3.1e-9 + 1e-12 * v}\n" for v in level)

    monkeypatch.setattr(model.Decks, "run", run)
    lines = model.command_bench()
    assert ran == ["opamp_dc", "tr_leak"]
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["opamp_gain_db"]) == pytest.approx(20 * math.log10(8000), abs=0.01)
    assert float(figures["leakage_pct"]) == pytest.approx(0.65)
    assert not any("step" in line or "sfdr" in line for line in lines)
    assert not (tmp_path / "run" / "model.params").exists()


# ----------------------------------------------------------------------------
# Slope terms in the model
# ----------------------------------------------------------------------------

def test_model_record_adds_the_slope_terms(tmp_path):
    plain, sloped = tmp_path / "plain", tmp_path / "sloped"
    nominal = (model.ROOT / "model" / "nominal.params").read_text()
    c1, c3 = 1e-8, 2e-21
    for folder, extra in ((plain, ""), (sloped, f"slope_c1 {c1}\nslope_c3 {c3}\n")):
        folder.mkdir()
        (folder / "model.params").write_text(nominal + extra)
    difference = (model.run_record(sloped, 67, noise=False)
                  - model.run_record(plain, 67, noise=False))[3:]

    # The slope at each sampling edge, 200 ns before the fall of hold
    held = np.loadtxt(plain / "record_67_clean.dat")[3:, 0] * 1e-9
    slope = model.FULL_SLOPE * np.cos(OMEGA * (held - 200e-9))
    expected = c1 * slope + c3 * slope**3
    assert np.max(np.abs(expected)) > 5e-3
    assert np.sqrt(np.mean((difference - expected) ** 2)) < 0.02 * np.max(np.abs(expected))


def test_record_reltol_by_corner():
    assert model.record_reltol("tt", None) == "1e-6"
    assert model.record_reltol("ss_cold", None) == "1e-6"
    assert model.record_reltol("ff_cold", None) == "1e-6"
    assert model.record_reltol("ss_hot", None) is None
    assert model.record_reltol(None, None) is None
    assert model.record_reltol("tt", "1e-7") == "1e-7"
