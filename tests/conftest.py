# ============================================================================
# tests/conftest.py  shared waveform writers and post runner
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SAMPLE_RATE = 2.5e6
RECORD = 64
SIGNAL_BIN = 29


def write_wrdata(path: Path, columns: dict) -> Path:
    """Write columns the way ngspice wrdata does with wr_singlescale."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(amplitude: float, order: int = 1, phase: float = 0.3, size: int = RECORD,
         signal_bin: int = SIGNAL_BIN) -> np.ndarray:
    index = np.arange(size)
    return amplitude * np.cos(2 * np.pi * order * signal_bin * index / size + order * phase)


def db_to_ratio(level_db: float) -> float:
    return 10.0 ** (level_db / 20.0)


def held_waveform(values, period: float = 1.0 / SAMPLE_RATE, vdd: float = 1.2):
    """A strobe and a held output that reads ``values[n]`` at the n-th falling edge.

    The strobe is high from 0.1 to 0.6 of each period with 10 % ramps, so its
    falling edge crosses half of vdd at exactly 0.6 of the period. The output
    steps to the next value over the last 5 % of the period.
    """
    fractions = np.array([0.0, 0.05, 0.15, 0.55, 0.65, 0.9, 0.95])
    strobe_shape = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 0.0]) * vdd
    time, strobe, output = [], [], []
    for index, value in enumerate(values):
        time.extend((index + fractions) * period)
        strobe.extend(strobe_shape)
        output.extend([value] * len(fractions))
    return np.array(time), np.array(output), np.array(strobe)


@pytest.fixture
def run_post(tmp_path):
    def run(*arguments: str) -> subprocess.CompletedProcess:
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        return subprocess.run([sys.executable, "-m", "ermsha.post", *arguments], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    return run


def figures(stdout: str) -> dict[str, float]:
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name.strip(): float(value) for name, value in pairs}
