# ============================================================================
# tests/test_rails.py  rail excursion scan and its post figure
# ============================================================================

import numpy as np
import pytest

from conftest import figures, write_wrdata
from ermsha import rails
from test_sfdr import write_sfdr_case

VDD = 1.2
TIME = np.linspace(0.0, 1e-6, 101)


def node(level, index=None, value=None):
    trace = np.full(TIME.size, level)
    if index is not None:
        trace[index] = value
    return trace


HIGH = node(0.9, 40, VDD + 0.030)
LOW = node(0.3, 70, -0.010)


# ----------------------------------------------------------------------------
# scan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nodes, name, index, rail", [
    ({"sw_top": HIGH, "sw_bottom": LOW}, "sw_top", 40, "vdd"),
    ({"sw_bottom": LOW, "sw_top": HIGH}, "sw_top", 40, "vdd"),
    ({"sw_top": LOW, "sw_bottom": HIGH}, "sw_bottom", 40, "vdd"),
    ({"sw_bottom": HIGH, "sw_top": LOW}, "sw_bottom", 40, "vdd"),
    ({"sw_top": node(0.9, 40, VDD + 0.010), "sw_bottom": node(0.3, 70, -0.030)},
     "sw_bottom", 70, "vss"),
])
def test_worst_node_name_time_and_rail(nodes, name, index, rail):
    worst = rails.rail_excursion(TIME, nodes, VDD, 0.0)
    assert worst.volts == pytest.approx(0.030, abs=1e-12)
    assert (worst.node, worst.time, worst.rail) == (name, TIME[index], rail)


def test_clean_circuit_reports_its_margin():
    worst = rails.rail_excursion(TIME, {"sw": node(0.9), "hold": node(0.2)}, VDD, 0.0)
    assert worst.volts == pytest.approx(-0.2)
    assert (worst.node, worst.rail) == ("hold", "vss")


def test_ramping_supply():
    # the node sits 30 mV above a ramping vdd once, and far below the final 1.2 V
    supply = np.linspace(0.0, VDD, TIME.size)
    trace = 0.5 * supply
    trace[25] = supply[25] + 0.030
    worst = rails.rail_excursion(TIME, {"sw": trace}, supply, np.zeros(TIME.size))
    assert worst.volts == pytest.approx(0.030)
    assert (worst.node, worst.time, worst.rail) == ("sw", TIME[25], "vdd")


def test_empty_node_set_raises():
    with pytest.raises(rails.RailError):
        rails.rail_excursion(TIME, {}, VDD, 0.0)


def test_unequal_lengths_raise():
    with pytest.raises(rails.RailError):
        rails.rail_excursion(TIME, {"sw": HIGH[:-1]}, VDD, 0.0)
    with pytest.raises(rails.RailError):
        rails.rail_excursion(TIME, {"sw": HIGH}, node(VDD)[:-1], 0.0)


def test_nan_raises():
    with pytest.raises(rails.RailError):
        rails.rail_excursion(TIME, {"sw": node(0.5, 3, np.nan)}, VDD, 0.0)


# ----------------------------------------------------------------------------
# post sfdr rail figure
# ----------------------------------------------------------------------------

def write_case(folder, columns):
    write_sfdr_case(folder)
    write_wrdata(folder / "rails.dat", {"time": TIME, **columns})


def test_post_clean_circuit_prints_floor(tmp_path, run_post):
    write_case(tmp_path, {"vdd": node(VDD), "vss": node(0.0), "sw": node(0.6)})
    result = run_post("sfdr", "--skip", "3")
    assert result.returncode == 0, result.stderr
    assert "rail_excursion_mv = 0.001" in result.stdout.splitlines()
    assert figures(result.stdout)["rail_excursion_mv"] == 0.001


def test_post_skips_the_supply_ramp(tmp_path, run_post):
    supply = np.minimum(np.linspace(0.0, 5 * VDD, TIME.size), VDD)
    write_case(tmp_path, {"vdd": supply, "vss": node(0.0), "sw": node(0.6)})
    result = run_post("sfdr", "--skip", "3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rail_excursion_mv"] == 0.001


def test_post_counts_an_excursion_after_the_ramp(tmp_path, run_post):
    supply = np.minimum(np.linspace(0.0, 5 * VDD, TIME.size), VDD)
    write_case(tmp_path, {"vdd": supply, "vss": node(0.0), "sw": HIGH, "sw_low": LOW})
    result = run_post("sfdr", "--skip", "3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rail_excursion_mv"] == pytest.approx(30.0)
    assert result.stdout.splitlines()[-1] == f"worst rail node: sw at {TIME[40]:.6g} s"


@pytest.mark.parametrize("columns", [
    {"vdd": node(VDD), "sw": HIGH},
    {"vdd": node(VDD), "vss": node(0.0)},
])
def test_post_missing_column_fails(tmp_path, run_post, columns):
    write_case(tmp_path, columns)
    result = run_post("sfdr", "--skip", "3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_garbled_rails_file_fails(tmp_path, run_post):
    write_case(tmp_path, {"vdd": node(VDD), "vss": node(0.0), "sw": HIGH})
    lines = (tmp_path / "rails.dat").read_text().splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    (tmp_path / "rails.dat").write_text("\n".join(lines) + "\n")
    result = run_post("sfdr", "--skip", "3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rails.dat" in result.stderr


# ----------------------------------------------------------------------------
# post rails, the scan alone
# ----------------------------------------------------------------------------

def test_post_rails_prints_the_scan_alone(tmp_path, run_post):
    supply = np.minimum(np.linspace(0.0, 5 * VDD, TIME.size), VDD)
    write_wrdata(tmp_path / "rails.dat", {"time": TIME, "vdd": supply, "vss": node(0.0),
                                          "sw_low": LOW, "sw": HIGH})
    result = run_post("rails")
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["rail_excursion_mv"]
    assert figures(result.stdout)["rail_excursion_mv"] == pytest.approx(30.0)
    assert result.stdout.splitlines()[-1] == f"worst rail node: sw at {TIME[40]:.6g} s"


def test_post_rails_without_its_file_fails(tmp_path, run_post):
    result = run_post("rails")
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# step check
# ----------------------------------------------------------------------------

FINE = np.concatenate([np.linspace(0.0, 1e-9, 11), np.linspace(1.001e-9, 1.1e-9, 100),
                       np.linspace(1.2e-9, 2e-9, 9)])


def kicked(centre, height=0.010, width=20e-12):
    return VDD + height * np.exp(-((FINE - centre) / width) ** 2) - 0.002


def test_kick_in_the_fine_steps_passes():
    count, step = rails.coarse_steps(FINE, kicked(1.05e-9), VDD, 0.0, 0.001, 2e-12)
    assert count == 0
    assert step == pytest.approx(1e-12, rel=1e-6)


def test_kick_in_the_coarse_steps_is_counted():
    count, step = rails.coarse_steps(FINE, kicked(0.5e-9, width=60e-12), VDD, 0.0, 0.001, 2e-12)
    assert count == 1
    assert step == pytest.approx(1e-10)


def test_kick_below_vss_is_counted():
    trace = VDD - kicked(0.5e-9, width=60e-12)
    count, _ = rails.coarse_steps(FINE, trace, VDD, 0.0, 0.001, 2e-12)
    assert count == 1


def test_line_inside_the_rails_has_nothing_to_check():
    assert rails.coarse_steps(FINE, np.full(FINE.size, 0.6), VDD, 0.0, 0.001, 2e-12) == (0, 0.0)


def test_time_that_does_not_increase_raises():
    with pytest.raises(rails.RailError):
        rails.coarse_steps(FINE[::-1], kicked(1.05e-9), VDD, 0.0, 0.001, 2e-12)


def test_post_rails_step_figures(tmp_path, run_post):
    write_wrdata(tmp_path / "rails.dat", {"time": FINE, "vdd": np.full(FINE.size, VDD),
                                          "vss": np.zeros(FINE.size), "fine": kicked(1.05e-9),
                                          "coarse": kicked(0.5e-9, width=60e-12)})
    result = run_post("rails", "--lines", "fine,coarse", "--fine-step", "2e-12")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["coarse_points"] == 1
    assert values["peak_step_ps"] == pytest.approx(100.0)
    result = run_post("rails", "--lines", "fine", "--fine-step", "2e-12")
    assert figures(result.stdout)["coarse_points"] == 0


def test_post_rails_unknown_line_fails(tmp_path, run_post):
    write_wrdata(tmp_path / "rails.dat", {"time": FINE, "vdd": np.full(FINE.size, VDD),
                                          "vss": np.zeros(FINE.size), "fine": kicked(1.05e-9)})
    result = run_post("rails", "--lines", "fine,missing")
    assert result.returncode != 0
    assert result.stdout == ""
