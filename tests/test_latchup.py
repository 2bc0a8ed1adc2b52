# ============================================================================
# tests/test_latchup.py  substrate ties within 20 um of N+Activ
# ============================================================================
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "latchup.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DRAWN = ["ermsha_opamp", "ermsha_amp_net", "ermsha_amp"]


def run(*args):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def bank(path, length, tie_in_well=False):
    """An NMOS strip of 2.4 um with a 1 um tie 1.3 um from each end."""
    cell = gdstk.Cell("bank")
    cell.add(gdstk.rectangle((0, 0), (length, 2.4), layer=1))
    for x in (-2.3, length + 1.3):
        cell.add(gdstk.rectangle((x, 0), (x + 1.0, 2.4), layer=1))
        cell.add(gdstk.rectangle((x - 0.2, -0.2), (x + 1.2, 2.6), layer=14))
        if tie_in_well:
            cell.add(gdstk.rectangle((x - 0.5, -0.5), (x + 1.5, 2.9), layer=31))
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


# Ten fingers at L = 4 um, 44.1 um of Activ between the ties
def test_long_strip_has_its_middle_flagged(tmp_path):
    result = run(bank(tmp_path / "long.gds", 44.1), "bank")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 parts beyond 20 um" in result.stdout
    assert "LU.b at (22.050, 1.200)" in result.stdout


def test_strip_between_taps_passes(tmp_path):
    result = run(bank(tmp_path / "short.gds", 36.0), "bank")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 parts beyond 20 um, farthest 19.3 um" in result.stdout


def test_ties_in_a_well_do_not_count(tmp_path):
    result = run(bank(tmp_path / "well.gds", 10.0, tie_in_well=True), "bank")
    assert result.returncode == 1
    assert "0 ties, 1 parts beyond 20 um" in result.stdout


def test_missing_cell_fails(tmp_path):
    result = run(bank(tmp_path / "short.gds", 10.0), "nocell")
    assert result.returncode == 1
    assert "has no cell nocell" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "missing.gds", "bank").returncode != 0


def test_drawn_cells_keep_lu_b():
    args = []
    for name in DRAWN:
        path = ROOT / "build" / "gds" / (name + ".gds")
        assert path.exists(), "%s is not built (make layout)" % path
        args += [path, name]
    result = run(*args)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in DRAWN:
        assert "latchup: %s " % name in result.stdout
