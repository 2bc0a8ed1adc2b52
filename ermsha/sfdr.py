# ============================================================================
# ermsha/sfdr.py  strobe sampling and coherent spectral purity
# ============================================================================

import math

import numpy as np

MINIMUM_RECORD = 16

# A spur below the fundamental by more than this is reported at this level, so
# an ideal record gives a finite figure instead of a division by zero.
FLOOR_DB = 300.0


class SpectrumError(ValueError):
    """A record or strobe that cannot give a spectral figure."""


# ----------------------------------------------------------------------------
# strobe sampling
# ----------------------------------------------------------------------------

def _trace(name: str, values, length: int | None = None) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise SpectrumError(f"{name} must be a 1-D array of at least 2 points")
    if length is not None and array.size != length:
        raise SpectrumError(f"{name} has {array.size} points, time has {length}")
    if not np.all(np.isfinite(array)):
        raise SpectrumError(f"{name} holds NaN or inf")
    return array


def edge_times(time, strobe, threshold: float, edge: str = "falling") -> np.ndarray:
    """Times at which ``strobe`` crosses ``threshold`` in the ``edge`` direction."""
    if edge not in ("falling", "rising"):
        raise SpectrumError(f"unknown edge '{edge}' (falling or rising)")
    time = _trace("time", time)
    strobe = _trace("strobe", strobe, time.size)
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")
    if not math.isfinite(threshold):
        raise SpectrumError("threshold is not finite")

    above = strobe > threshold
    if edge == "falling":
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    if starts.size == 0:
        raise SpectrumError(f"no {edge} edge of the strobe through {threshold:g} V")

    fraction = (threshold - strobe[starts]) / (strobe[starts + 1] - strobe[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample_at_edges(time, signal, strobe, threshold: float, edge: str = "falling",
                    delay: float = 0.0) -> np.ndarray:
    """Signal value, linearly interpolated, at every strobe edge plus ``delay``.

    Edges whose delayed sampling time falls after the end of the record are
    dropped.
    """
    time = _trace("time", time)
    signal = _trace("signal", signal, time.size)
    if not math.isfinite(delay):
        raise SpectrumError("delay is not finite")

    moments = edge_times(time, strobe, threshold, edge) + delay
    moments = moments[(moments >= time[0]) & (moments <= time[-1])]
    if moments.size == 0:
        raise SpectrumError(f"no {edge} edge inside the record after a {delay:g} s delay")
    return np.interp(moments, time, signal)


# ----------------------------------------------------------------------------
# coherent spectrum
# ----------------------------------------------------------------------------

def power_spectrum(samples, signal_bin: int) -> np.ndarray:
    """Single-sided power of a coherent record, DC removed, rectangular window.

    Bin k holds the mean-square value of the record's component at k/N of the
    sampling rate, so the bins sum to the record's variance.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise SpectrumError("the record must be 1-D")
    size = record.size
    if size < MINIMUM_RECORD:
        raise SpectrumError(f"record of {size} samples, at least {MINIMUM_RECORD} needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds NaN or inf")
    if int(signal_bin) != signal_bin or not 0 < signal_bin < size / 2:
        raise SpectrumError(f"signal bin {signal_bin} outside 1..{(size - 1) // 2}")
    if math.gcd(size, int(signal_bin)) != 1:
        raise SpectrumError(
            f"bin {signal_bin} and record length {size} share a factor, not coherent")

    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2 / size**2
    spectrum[1:] *= 2.0
    if size % 2 == 0:
        spectrum[-1] /= 2.0
    spectrum[0] = 0.0
    return spectrum


def _fundamental(spectrum: np.ndarray, signal_bin: int) -> float:
    fundamental = spectrum[signal_bin]
    others = np.delete(spectrum[1:], signal_bin - 1)
    if fundamental <= 0.0 or np.any(others >= fundamental):
        raise SpectrumError(f"bin {signal_bin} is not the largest bin of the record")
    return fundamental


def _relative_db(power: float, fundamental: float) -> float:
    return 10.0 * math.log10(max(power / fundamental, 10.0 ** (-FLOOR_DB / 10.0)))


def largest_spur(samples, signal_bin: int) -> tuple[int, float]:
    """Bin of the largest spur (DC and fundamental excluded) and its level in dBc."""
    spectrum = power_spectrum(samples, signal_bin)
    signal_bin = int(signal_bin)
    fundamental = _fundamental(spectrum, signal_bin)
    spurs = spectrum.copy()
    spurs[signal_bin] = -1.0
    spurs[0] = -1.0
    spur_bin = int(np.argmax(spurs))
    return spur_bin, _relative_db(spurs[spur_bin], fundamental)


def sfdr_dbc(samples, signal_bin: int) -> float:
    """Fundamental power over the largest other bin, in dB."""
    return -largest_spur(samples, signal_bin)[1]


def harmonic_bin(size: int, signal_bin: int, order: int) -> int:
    """Bin of harmonic ``order`` after folding about DC and Nyquist."""
    folded = (order * signal_bin) % size
    return size - folded if folded > size // 2 else folded


def harmonic_dbc(samples, signal_bin: int, order: int) -> float:
    """Level of harmonic ``order`` relative to the fundamental, in dBc."""
    if int(order) != order or order < 2:
        raise SpectrumError(f"harmonic order {order} must be an integer of 2 or more")
    spectrum = power_spectrum(samples, signal_bin)
    signal_bin = int(signal_bin)
    fundamental = _fundamental(spectrum, signal_bin)
    size = len(samples)
    harmonic = harmonic_bin(size, signal_bin, int(order))
    if harmonic in (0, signal_bin):
        raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto bin {harmonic}")
    return _relative_db(spectrum[harmonic], fundamental)


def sndr_db(samples, signal_bin: int) -> float:
    """Fundamental power over the power of every other bin but DC, in dB."""
    spectrum = power_spectrum(samples, signal_bin)
    fundamental = _fundamental(spectrum, int(signal_bin))
    rest = float(np.sum(spectrum[1:])) - fundamental
    return -_relative_db(rest, fundamental)


def fundamental_amplitude(samples, signal_bin: int) -> float:
    """Peak amplitude of the fundamental, in the record's unit."""
    spectrum = power_spectrum(samples, signal_bin)
    return math.sqrt(2.0 * _fundamental(spectrum, int(signal_bin)))
