# ============================================================================
# tests/test_sfdr.py  coherent SFDR, harmonics and strobe sampling
# ============================================================================

import numpy as np
import pytest

from conftest import (RECORD, SIGNAL_BIN, db_to_ratio, figures, held_waveform, tone,
                      write_wrdata)
from ermsha import sfdr

AMPLITUDE = 0.4


def distorted(amplitude=AMPLITUDE, spur_sign=1.0, spur_amplitude=None):
    """Fundamental with HD3 at -70 dBc and HD2 at -80 dBc of AMPLITUDE."""
    third = AMPLITUDE * db_to_ratio(-70.0) if spur_amplitude is None else spur_amplitude
    return (0.25 + tone(amplitude) + spur_sign * tone(third, order=3)
            + tone(AMPLITUDE * db_to_ratio(-80.0), order=2))


# ----------------------------------------------------------------------------
# spectral figures
# ----------------------------------------------------------------------------

def test_sfdr_of_known_third_harmonic():
    assert sfdr.sfdr_dbc(distorted(), SIGNAL_BIN) == pytest.approx(70.0, abs=0.05)


def test_harmonic_levels_and_amplitude():
    record = distorted()
    assert sfdr.harmonic_dbc(record, SIGNAL_BIN, 2) == pytest.approx(-80.0, abs=0.05)
    assert sfdr.harmonic_dbc(record, SIGNAL_BIN, 3) == pytest.approx(-70.0, abs=0.05)
    assert sfdr.fundamental_amplitude(record, SIGNAL_BIN) == pytest.approx(AMPLITUDE, rel=1e-6)
    assert sfdr.largest_spur(record, SIGNAL_BIN)[0] == 3 * SIGNAL_BIN - RECORD


def test_harmonic_bins_fold_about_nyquist():
    assert sfdr.harmonic_bin(RECORD, SIGNAL_BIN, 2) == 6
    assert sfdr.harmonic_bin(RECORD, SIGNAL_BIN, 3) == 23
    assert sfdr.harmonic_bin(RECORD, SIGNAL_BIN, 5) == 17


def test_halved_fundamental_loses_6_02_db():
    full = sfdr.sfdr_dbc(distorted(), SIGNAL_BIN)
    halved = sfdr.sfdr_dbc(
        distorted(AMPLITUDE / 2, spur_amplitude=AMPLITUDE * db_to_ratio(-70.0)), SIGNAL_BIN)
    assert full - halved == pytest.approx(6.02, abs=0.01)


def test_spur_sign_does_not_matter():
    assert sfdr.sfdr_dbc(distorted(spur_sign=-1.0), SIGNAL_BIN) == pytest.approx(
        sfdr.sfdr_dbc(distorted(), SIGNAL_BIN), abs=1e-9)


@pytest.mark.parametrize("signal_bin", [8, 16, 0, 32, 40])
def test_bad_signal_bin_raises(signal_bin):
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sfdr_dbc(distorted(), signal_bin)


def test_nan_in_record_raises():
    record = distorted()
    record[10] = np.nan
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sfdr_dbc(record, SIGNAL_BIN)


def test_short_record_raises():
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sfdr_dbc(tone(AMPLITUDE, size=8, signal_bin=3), 3)


def test_fundamental_below_a_spur_raises():
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sfdr_dbc(tone(0.01) + tone(0.1, order=3), SIGNAL_BIN)


# ----------------------------------------------------------------------------
# strobe sampling
# ----------------------------------------------------------------------------

def strobe_case():
    """Strobe high from 1 to 2 us, 3 to 4 us and 5 to 6 us, signal equal to time."""
    time = np.array([0.0, 0.9, 1.1, 1.9, 2.1, 2.9, 3.1, 3.9, 4.1, 4.9, 5.1, 5.9, 6.1, 7.0]) * 1e-6
    strobe = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0]) * 1.2
    return time, time.copy(), strobe


@pytest.mark.parametrize("edge, delay, expected", [
    ("rising", 0.0, [1.0, 3.0, 5.0]),
    ("falling", 0.0, [2.0, 4.0, 6.0]),
    ("falling", 0.5e-6, [2.5, 4.5, 6.5]),
])
def test_samples_at_known_edges(edge, delay, expected):
    time, signal, strobe = strobe_case()
    samples = sfdr.sample_at_edges(time, signal, strobe, 0.6, edge=edge, delay=delay)
    assert samples * 1e6 == pytest.approx(expected, abs=1e-9)


def test_unknown_edge_raises():
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sample_at_edges(*strobe_case(), 0.6, edge="both")


def test_no_edge_raises():
    time, signal, strobe = strobe_case()
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sample_at_edges(time, signal, strobe, 2.0)


# ----------------------------------------------------------------------------
# post sfdr end to end
# ----------------------------------------------------------------------------

SKIP = 3


def write_sfdr_case(folder, vdd=1.2):
    settling = np.array([1.0, -1.0, 0.5])
    time, output, strobe = held_waveform(np.concatenate([settling, distorted(), [0.0]]))
    write_wrdata(folder / "samples.dat", {"time": time, "outd": output, "strobe": strobe})

    supply = np.full(time.size, vdd)
    switch_a = np.full(time.size, 0.6)
    switch_b = np.full(time.size, 0.3)
    switch_a[time.size // 2] = vdd + 0.030
    switch_b[time.size // 3] = -0.010
    write_wrdata(folder / "rails.dat", {"time": time, "vdd": supply, "vss": 0 * supply,
                                        "sw_a": switch_a, "sw_b": switch_b})
    return time[time.size // 2]


def test_post_sfdr_prints_figures(tmp_path, run_post):
    worst_time = write_sfdr_case(tmp_path)
    result = run_post("sfdr", "--skip", str(SKIP))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["sfdr_dbc", "hd2_dbc", "hd3_dbc", "fund_v", "rail_excursion_mv"]
    assert values["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert values["hd2_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert values["fund_v"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert values["rail_excursion_mv"] == pytest.approx(30.0, abs=1e-3)
    node_line = result.stdout.splitlines()[-1]
    assert node_line.startswith("worst rail node: sw_a at ")
    assert float(node_line.split()[-2]) == pytest.approx(worst_time, rel=1e-5)


def test_post_sfdr_without_skip_sees_the_settling(tmp_path, run_post):
    write_sfdr_case(tmp_path)
    result = run_post("sfdr")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sfdr_dbc"] < 20.0


def test_post_sfdr_short_record_fails(tmp_path, run_post):
    write_sfdr_case(tmp_path)
    result = run_post("sfdr", "--skip", str(SKIP + 2))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
