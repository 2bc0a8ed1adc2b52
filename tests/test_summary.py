# ============================================================================
# tests/test_summary.py  rows met and missed in a signoff sim log
# ============================================================================

import pytest

from conftest import ROOT
from ermsha import summary

CASES = ROOT / "tests" / "cases" / "summary"


@pytest.fixture
def run_summary(monkeypatch, capsys):
    # The logs name their tables relative to the project's root, as make runs them.
    monkeypatch.chdir(ROOT)

    def run(case):
        status = summary.main([str(CASES / f"{case}.log"), str(CASES / "pending")])
        captured = capsys.readouterr()
        return status, captured.out, captured.err
    return run


# ----------------------------------------------------------------------------
# Runs that finished
# ----------------------------------------------------------------------------

def test_missed_row_with_pending_reason(run_summary):
    status, out, _ = run_summary("met_missed")
    assert status == 0
    assert "  missed         model_agreement   17.05 dB (at most 3) at tt" in out
    assert "pending: 17.0 dB at tt against 3, the model follows the opamp's slow settling tail" in out
    assert "  met            function          1.99938" in out
    assert "4 met and 1 missed" in out
    assert "Every simulation ran (function tt, sfdr tt)" in out


def test_missed_row_without_pending_reason(run_summary):
    status, out, _ = run_summary("unlisted")
    assert status == 0
    lines = out.splitlines()
    index = next(number for number, line in enumerate(lines) if "rail_excursion" in line)
    assert lines[index].split()[0] == "missed"
    assert lines[index + 1].strip() == f"not in {CASES / 'pending'}"


def test_pending_row_of_another_configuration_is_not_taken():
    entries = summary.read_pending(CASES / "pending")
    assert summary.pending_reason(entries, "ermsha", "rail_excursion") is None
    assert summary.pending_reason(entries, "other", "rail_excursion") == "a row of another configuration"
    assert summary.pending_reason(entries, "ermsha", "noise_stretch") == "held for the noise redesign"


def test_missed_stretch_row_gates_nothing(run_summary):
    _, out, _ = run_summary("unlisted")
    assert "  missed (stretch)  sfdr_stretch" in out
    assert "2 met and 1 missed" in out


# ----------------------------------------------------------------------------
# Runs that failed
# ----------------------------------------------------------------------------

def test_failed_simulation(run_summary):
    status, out, _ = run_summary("failed")
    assert status == 1
    assert "A simulation failed:" in out
    assert "  sfdr tt: the command of bench sfdr exited with 1: timestep too small" in out
    assert "  row model_agreement was not measured" in out


def test_figure_without_number(run_summary):
    status, out, _ = run_summary("no_number")
    assert status == 1
    assert "function tt: no number for top_high" in out


def test_configuration_error(run_summary):
    status, out, _ = run_summary("signoff_error")
    assert status == 1
    assert "signoff: there is no bench sfdrx" in out
    assert "signoff exited with 2" in out


def test_exit_status_without_cause(run_summary):
    status, out, _ = run_summary("unexplained")
    assert status == 1
    assert "signoff exited with 1, but no row is missed and no run failed" in out


# ----------------------------------------------------------------------------
# Logs and tables that cannot be read
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("truncated", "does not end with signoff's exit status"),
    ("garbled", "row model_agreement has the status 'mised'"),
    ("table_missing", "absent/spec/table.md is missing"),
    ("table_disagrees", "gives model_agreement as 'missed on the schematic', the log as 'met'"),
    ("absent", "absent.log is missing"),
])
def test_unreadable_input_fails(run_summary, case, message):
    status, out, err = run_summary(case)
    assert status == 1
    assert out == ""
    assert message in err
