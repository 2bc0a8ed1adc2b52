# ============================================================================
# tests/test_edges.py  hold-edge spacing and held-sample comparison
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, SIGNAL_BIN, held_waveform, tone, write_wrdata
from ermsha import edges, waves

PERIOD = 400e-9
FALLS = 70


def strobe_record(path, late=None, values=None):
    """samples.dat with hold falls at 0.6 of each 400 ns period, some moved.

    ``late`` maps a fall's index to its delay in seconds. The two points of
    that fall's ramp move together, so its crossing moves by exactly that.
    """
    values = np.zeros(FALLS) if values is None else values
    time, output, strobe = held_waveform(values, period=PERIOD)
    for index, delay in (late or {}).items():
        ramp = slice(7 * index + 3, 7 * index + 5)
        time[ramp] += delay
    return write_wrdata(path, {"time": time, "outd": output, "strobe": strobe})


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ermsha.edges", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------

def test_exact_spacing_reads_zero(tmp_path):
    table = waves.read(strobe_record(tmp_path / "samples.dat"))
    figures = edges.spacing(edges.hold_falls(table))
    assert figures["hold_falls"] == FALLS
    assert figures["spacing_error_ps"] < 1e-6
    assert figures["grid_error_ps"] < 1e-6


def test_one_late_fall_is_reported(tmp_path):
    table = waves.read(strobe_record(tmp_path / "samples.dat", late={40: 2.5e-12}))
    figures = edges.spacing(edges.hold_falls(table))
    assert figures["spacing_error_ps"] == pytest.approx(2.5, abs=1e-4)
    assert figures["grid_error_ps"] == pytest.approx(2.5, abs=1e-4)
    assert figures["worst_gap"] in (40, 41)


@pytest.mark.parametrize("late", [{10: 3e-12, 50: -1e-12}, {10: -1e-12, 50: 3e-12},
                                  {10: -3e-12, 50: 1e-12}])
def test_worst_fall_is_the_largest_either_way(tmp_path, late):
    table = waves.read(strobe_record(tmp_path / "samples.dat", late=late))
    figures = edges.spacing(edges.hold_falls(table))
    assert figures["spacing_error_ps"] == pytest.approx(3.0, abs=1e-4)
    assert figures["grid_error_ps"] == pytest.approx(3.0, abs=1e-4)


def test_spacing_of_another_period():
    moments = 1e-6 + 200e-9 * np.arange(10)
    moments[4] += 0.1e-12
    figures = edges.spacing(moments, period=200e-9)
    assert figures["spacing_error_ps"] == pytest.approx(0.1, abs=1e-4)
    with pytest.raises(edges.EdgeError, match="not one period"):
        edges.spacing(moments, period=400e-9)


def test_missing_fall_fails():
    moments = PERIOD * np.array([1.0, 2.0, 4.0, 5.0])
    with pytest.raises(edges.EdgeError, match="falls 1 and 2"):
        edges.spacing(moments)


def test_command_line_prints_the_spacing(tmp_path):
    strobe_record(tmp_path / "samples.dat", late={20: 0.4e-12})
    result = run("spacing", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "hold_falls = 70" in result.stdout
    assert "spacing_error_ps = 0.400000" in result.stdout


@pytest.mark.parametrize("text", ["", "time strobe\n", "time strobe\n1e-9 0.0\n2e-9 zero\n",
                                  "time outd\n1e-9 0\n2e-9 1\n"])
def test_garbled_or_empty_record_fails(tmp_path, text):
    (tmp_path / "samples.dat").write_text(text)
    result = run("spacing", str(tmp_path / "samples.dat"))
    assert result.returncode == 1
    assert result.stderr.startswith("ermsha.edges:")
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run("spacing", str(tmp_path / "nothing.dat"))
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_record_with_one_fall_fails(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    write_wrdata(tmp_path / "samples.dat", {"time": time, "outd": time * 0,
                                            "strobe": np.array([1.2, 1.2, 0.0, 0.0])})
    result = run("spacing", str(tmp_path))
    assert result.returncode == 1
    assert "1 hold falls" in result.stderr


# ----------------------------------------------------------------------------
# Held samples
# ----------------------------------------------------------------------------

def shifted_tone(shift, size=64, amplitude=0.4, phase=0.3):
    """A fundamental sampled ``shift`` seconds late at 2.5 MS/s."""
    turn = 2 * np.pi * SIGNAL_BIN / (size * PERIOD) * shift
    return tone(amplitude, phase=phase + turn, size=size)


def test_known_shift_and_offset_are_fitted_out():
    reference = shifted_tone(0.0)
    residual = 1e-6 * np.cos(2 * np.pi * 5 * np.arange(64) / 64)
    record = shifted_tone(0.3e-9) + 20e-6 + residual
    figures = edges.compare(reference, record)
    assert figures["shift_ps"] == pytest.approx(300.0, abs=0.01)
    assert figures["offset_uv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["residual_rms_uv"] == pytest.approx(1 / np.sqrt(2), abs=1e-4)
    assert figures["residual_max_uv"] == pytest.approx(1.0, abs=1e-4)


def test_shift_sign_follows_the_later_record():
    assert edges.compare(shifted_tone(0.3e-9), shifted_tone(0.0))["shift_ps"] == \
        pytest.approx(-300.0, abs=0.01)


def test_gain_is_not_fitted_out():
    reference = shifted_tone(0.0)
    figures = edges.compare(reference, 1.00001 * reference)
    # 1e-5 of 0.4 V, rms of a sine
    assert figures["residual_rms_uv"] == pytest.approx(4.0 / np.sqrt(2), rel=1e-3)
    assert figures["amplitude_ratio"] == pytest.approx(1.00001, rel=1e-9)


def test_records_of_unequal_length_fail():
    with pytest.raises(edges.EdgeError, match="64 and 63"):
        edges.compare(shifted_tone(0.0), shifted_tone(0.0)[:63])


def test_command_line_compares_the_held_samples(tmp_path):
    size = edges.RECORD_SKIP + edges.RECORD
    base = np.concatenate([np.zeros(edges.RECORD_SKIP), shifted_tone(0.0)])
    moved = np.concatenate([np.zeros(edges.RECORD_SKIP), shifted_tone(0.2e-9) - 5e-6])
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    strobe_record(tmp_path / "first" / "samples.dat", values=np.append(base, 0.0))
    strobe_record(tmp_path / "second" / "samples.dat", values=np.append(moved, 0.0))
    assert base.size == size
    result = run("compare", str(tmp_path / "first"), str(tmp_path / "second"))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["shift_ps"]) == pytest.approx(200.0, abs=0.01)
    assert float(values["offset_uv"]) == pytest.approx(-5.0, abs=1e-3)
    assert float(values["residual_rms_uv"]) < 1e-3


def test_command_line_fails_on_a_short_record(tmp_path):
    strobe_record(tmp_path / "samples.dat")
    short = tmp_path / "short"
    short.mkdir()
    time, output, strobe = held_waveform(np.zeros(20), period=PERIOD)
    write_wrdata(short / "samples.dat", {"time": time, "outd": output, "strobe": strobe})
    result = run("compare", str(tmp_path), str(short))
    assert result.returncode == 1
    assert "20 hold falls, 67 needed" in result.stderr
