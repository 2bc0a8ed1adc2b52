# ============================================================================
# tests/test_waves.py  wrdata reader and post gain figures
# ============================================================================

import numpy as np
import pytest

from conftest import figures, held_waveform, write_wrdata
from ermsha import waves
from ermsha.waves import WaveformError

GOOD = """ time            v(outd)         strobe
 0.00000000e+00  1.00000000e-01  0.00000000e+00
 1.00000000e-09  2.00000000e-01  1.20000000e+00
 2.00000000e-09 -3.00000000e-01  0.00000000e+00
"""


def write(tmp_path, text, name="samples.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

def test_read_columns(tmp_path):
    table = waves.read(write(tmp_path, GOOD), columns=("outd", "strobe"))
    assert list(table) == ["time", "v(outd)", "strobe"]
    assert table.time == pytest.approx([0.0, 1e-9, 2e-9])
    assert table["outd"] == pytest.approx([0.1, 0.2, -0.3])
    assert "outd" in table and "vin" not in table


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        waves.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (GOOD.replace("time", "tame", 1), "first header name"),
    (GOOD.replace(" 2.00000000e-01", ""), "values, header has"),
    (GOOD + " 3.0e-09 1.0\n", "values, header has"),
    (GOOD.replace("2.00000000e-01", "2.0000000Oe-01"), "not a number"),
    (GOOD.replace("2.00000000e-01", "nan"), "non-finite"),
    (GOOD.replace("2.00000000e-01", "inf"), "non-finite"),
    (GOOD.replace("2.00000000e-09", "1.00000000e-09"), "does not increase"),
    (GOOD.replace("2.00000000e-09", "5.00000000e-10"), "does not increase"),
    (GOOD.splitlines()[0] + "\n", "without data"),
])
def test_bad_file(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        waves.read(write(tmp_path, text))


def test_absent_column(tmp_path):
    with pytest.raises(WaveformError, match="no column 'vin'"):
        waves.read(write(tmp_path, GOOD), columns=("vin",))
    table = waves.read(write(tmp_path, GOOD))
    with pytest.raises(WaveformError):
        table["vin"]


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


# ----------------------------------------------------------------------------
# post gain end to end
# ----------------------------------------------------------------------------

LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)
GAIN = 1.987
OFFSET = 0.0042


def write_gain_case(folder, levels=LEVELS, repeats=4, settling=2):
    inputs = np.concatenate([[0.5] * settling, np.repeat(levels, repeats)])
    time, vin, strobe = held_waveform(inputs)
    outputs = GAIN * vin + OFFSET
    outputs[: 7 * settling] = 1.0
    write_wrdata(folder / "gain.dat", {"time": time, "vin": vin, "outd": outputs,
                                       "strobe": strobe})


def test_post_gain(tmp_path, run_post):
    write_gain_case(tmp_path)
    levels = ",".join(f"{level:g}" for level in LEVELS)
    for arguments in (("--skip", "2"), ("--skip", "2", "--levels", levels)):
        result = run_post("gain", *arguments)
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout) == {"gain": pytest.approx(GAIN, abs=1e-5),
                                          "offset_out_mv": pytest.approx(4.2, abs=1e-3)}


def test_post_gain_needs_three_levels(tmp_path, run_post):
    write_gain_case(tmp_path, levels=(-0.1, 0.1), repeats=6)
    result = run_post("gain", "--skip", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "3 needed" in result.stderr


def test_post_gain_rejects_a_stray_level(tmp_path, run_post):
    write_gain_case(tmp_path)
    result = run_post("gain", "--skip", "2", "--levels", "-0.2,-0.1,0,0.1,0.25")
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# post failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["sfdr", "gain"])
def test_post_missing_file(tmp_path, run_post, kind):
    result = run_post(kind)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_garbled_samples_file(tmp_path, run_post):
    write(tmp_path, GOOD.replace("strobe", "strobe extra"))
    result = run_post("sfdr")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_bad_arguments(tmp_path, run_post):
    result = run_post("sfdr", "--record")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
