# ============================================================================
# tests/test_drift.py  output common-mode drift figure
# ============================================================================

import numpy as np
import pytest

from conftest import figures, held_waveform, write_wrdata


def write_common(folder, values):
    time, outc, strobe = held_waveform(values)
    write_wrdata(folder / "common.dat", {"time": time, "outc": outc, "strobe": strobe})


def test_known_drift(tmp_path, run_post):
    values = np.full(40, 0.66)
    values[:3] = 0.2
    values[10] = 0.664
    values[30] = 0.659
    write_common(tmp_path, values)
    done = run_post("drift", "--skip", "3", "--record", "32")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["drift_mv"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_is_a_magnitude_in_both_orders(tmp_path, run_post, order):
    values = np.full(36, 0.66)
    values[5], values[20] = 0.66 + order * 0.003, 0.66 - order * 0.001
    write_common(tmp_path, values)
    done = run_post("drift", "--skip", "3", "--record", "32")
    assert figures(done.stdout)["drift_mv"] == pytest.approx(4.0, abs=1e-3)


def test_warm_up_is_skipped(tmp_path, run_post):
    values = np.full(36, 0.66)
    values[2] = 0.1
    write_common(tmp_path, values)
    done = run_post("drift", "--skip", "3", "--record", "32")
    assert figures(done.stdout)["drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_short_record_fails(tmp_path, run_post):
    write_common(tmp_path, np.full(20, 0.66))
    done = run_post("drift", "--skip", "3", "--record", "32")
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_file_fails(tmp_path, run_post):
    (tmp_path / "common.dat").write_text(" time outc strobe\n 0 0.6\n")
    done = run_post("drift")
    assert done.returncode != 0
    assert "drift_mv" not in done.stdout
