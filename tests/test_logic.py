# ============================================================================
# tests/test_logic.py  figures read from the Icarus logs
# ============================================================================

import pytest

from ermsha import logic

LOG = """held outputs checked: 41, worst difference error 0.373 mV
failures = 0
ermsha_logic_tb.sv:215: $finish called at 20000000 (1ps)
"""


def test_count_is_read():
    assert logic.figure(LOG, "failures") == 0
    assert logic.figure("FAIL at 1101.000 ns: valid is 1\nfailures = 5\n", "failures") == 5


@pytest.mark.parametrize("log", [
    "",
    "FATAL: ermsha_model.sv:52: model: cannot open model.params\n",
    "failures = 0\nfailures = 0\n",
    "failures = -1\n",
    "failures = many\n",
    "held failures = 0\n",
])
def test_missing_or_malformed_line_raises(log):
    with pytest.raises(logic.LogicError):
        logic.figure(log, "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.LogicError):
        logic.figure(LOG, "unknown_outputs")


def test_missing_line_fails_the_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_bench", lambda top, folder: "vvp stopped early\n")
    assert logic.main() != 0
    assert "= 0" not in capsys.readouterr().out
    assert (tmp_path / "model.params").exists()
