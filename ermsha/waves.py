# ============================================================================
# ermsha/waves.py  reader for ngspice wrdata waveform files
# ============================================================================

from collections.abc import Iterator, Mapping
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or column that cannot be used."""


class Waveforms(Mapping):
    """Columns of one waveform file, looked up by vector name."""

    def __init__(self, path: Path, columns: dict[str, np.ndarray], scale: str):
        self.path = path
        self.scale = scale
        self._columns = columns

    def column_name(self, name: str) -> str | None:
        # wrdata names an unaliased node voltage v(node), so accept either form
        for key in (name, f"v({name})"):
            if key in self._columns:
                return key
        return None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self.column_name(name)
        if key is None:
            raise WaveformError(
                f"{self.path}: no column '{name}' (columns: {', '.join(self._columns)})")
        return self._columns[key]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self.column_name(name) is not None

    def __iter__(self) -> Iterator[str]:
        return iter(self._columns)

    def __len__(self) -> int:
        return len(self._columns)

    @property
    def time(self) -> np.ndarray:
        return self._columns[self.scale]

    def require(self, *names: str) -> None:
        for name in names:
            self[name]


def read(path, columns=(), scale: str = "time") -> Waveforms:
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    ``columns`` names vectors that must be present. ``scale`` is the name of
    the first column, which must increase strictly.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    _, names = lines[0]
    if names[0] != scale:
        raise WaveformError(f"{path}: first header name is '{names[0]}', expected '{scale}'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header without data rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} values, header has {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: value that is not a number") from None
    data = np.array(rows, dtype=float)

    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise WaveformError(
            f"{path}: non-finite value in column '{names[column]}' at data row {row + 1}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise WaveformError(f"{path}: {scale} does not increase at data row {row}")

    waves = Waveforms(path, {name: data[:, index] for index, name in enumerate(names)}, scale)
    waves.require(*columns)
    return waves
