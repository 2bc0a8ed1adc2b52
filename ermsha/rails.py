# ============================================================================
# ermsha/rails.py  worst node excursion beyond the supply rails
# ============================================================================

from typing import NamedTuple

import numpy as np


class RailError(ValueError):
    """Node or supply traces that cannot be scanned."""


class Excursion(NamedTuple):
    volts: float
    node: str
    time: float
    rail: str


def _trace(name: str, values, length: int) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim == 0:
        array = np.full(length, float(array))
    if array.ndim != 1 or array.size != length:
        raise RailError(f"{name} has {array.size} points, time has {length}")
    if not np.all(np.isfinite(array)):
        raise RailError(f"{name} holds NaN or inf")
    return array


def rail_excursion(time, nodes, vdd, vss) -> Excursion:
    """Largest excursion of any node above ``vdd`` or below ``vss``.

    The result is positive when a node leaves the rails and zero or negative
    when every node stays inside, in which case it is the smallest margin.
    ``vdd`` and ``vss`` are scalars or traces sampled at ``time``.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise RailError("time must be a non-empty 1-D array")
    if not np.all(np.isfinite(time)):
        raise RailError("time holds NaN or inf")
    if not nodes:
        raise RailError("no node to scan")

    length = time.size
    vdd = _trace("vdd", vdd, length)
    vss = _trace("vss", vss, length)

    worst = None
    for name, values in nodes.items():
        voltage = _trace(f"node {name}", values, length)
        for rail, excess in (("vdd", voltage - vdd), ("vss", vss - voltage)):
            index = int(np.argmax(excess))
            if worst is None or excess[index] > worst.volts:
                worst = Excursion(float(excess[index]), name, float(time[index]), rail)
    return worst


def coarse_steps(time, trace, vdd, vss, beyond: float, step: float) -> tuple[int, float]:
    """Samples of ``trace`` beyond a rail by more than ``beyond`` next to a step over ``step``.

    Returns their count and the largest step next to any sample beyond the
    rail, or zero when no sample is.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise RailError("time must be a 1-D array of two or more points")
    length = time.size
    voltage = _trace("trace", trace, length)
    excess = np.maximum(voltage - _trace("vdd", vdd, length), _trace("vss", vss, length) - voltage)
    gaps = np.diff(time)
    if np.any(gaps <= 0):
        raise RailError("time does not increase")
    around = np.maximum(np.append(gaps, 0.0), np.insert(gaps, 0, 0.0))
    outside = excess > beyond
    if not outside.any():
        return 0, 0.0
    return int(np.count_nonzero(around[outside] > step)), float(np.max(around[outside]))
