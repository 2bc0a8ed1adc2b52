# ============================================================================
# ermsha/model.py  block decks, model parameters and model records
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ermsha import post, sfdr, waves

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "rtl" / "ermsha_seq.sv", ROOT / "model" / "ermsha_model.sv",
                 ROOT / "model" / "ermsha_record_tb.sv"]

OUTPUT_RANGE = (0.43, 0.88)
INPUT_RANGE = (0.30, 0.50)
RECORD_SKIP = 3
SIGNAL_BIN = 29
SAMPLE_RATE = 2.5e6
FULL_SCALE = 0.10
GAIN = 2.0
STAIRCASE_LEVELS = 7
SINE_SAMPLES = 10
VCM = 0.40
FULL_SLOPE = 2.0 * math.pi * SAMPLE_RATE * SIGNAL_BIN / 64 * FULL_SCALE

# A slope column whose part outside the other columns is below this share of
# its size is not fitted apart from them. Three slope sizes give S^3 a share
# near 0.3, and one slope size read 0.25 ns off its edge gives it 0.005.
SEPARATION = 0.02


class ModelError(RuntimeError):
    """A block deck, a parameter or a record that cannot be used."""


# ----------------------------------------------------------------------------
# Decks through the sign-off's header and netlist
# ----------------------------------------------------------------------------

def defined_cells(path: Path) -> set[str]:
    text = path.read_text()
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def compose(deck: Path, header: Path, netlist: Path, listed: set[str],
            params: dict[str, str] | None = None) -> str:
    """The deck with the corner header and cell netlists ahead of its body.

    Included .inc files are inlined. An included netlist whose cells are all
    in the sign-off netlist is dropped, as signoff drops a deck's own copies.
    """
    lines = deck.read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        body.append(f".param {name}={value}")
    body += _expand(lines[1:], deck.parent, listed)
    return "\n".join([lines[0]] + body) + "\n"


def _expand(lines: list[str], folder: Path, listed: set[str]) -> list[str]:
    out = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
            continue
        path = (folder / match.group(1).strip("'\"")).resolve()
        if not path.exists():
            raise ModelError(f"{folder}: included file {path} is missing")
        if path.suffix == ".inc":
            out += _expand(path.read_text().splitlines(), path.parent, listed)
            continue
        cells = defined_cells(path)
        if cells and cells <= listed:
            continue
        out.append(f".include {path}")
    return out


def spiceinit(folder: Path) -> None:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        model = kit / "osdi" / name
        if not model.exists():
            raise ModelError(f"kit model {model} is missing")
        lines.append(f"osdi {model}")
    init = folder / ".spiceinit"
    text = "\n".join(lines) + "\n"

    # A run may already be reading it
    if not init.exists() or init.read_text() != text:
        init.write_text(text)


# A log line that voids a run
_FAILURE = re.compile(r"\berror\b|timestep too small|singular matrix|no such vector|"
                      r"simulation\(s\) aborted|cannot find", re.I)


class DeckRun:
    """One ngspice run of a composed deck, started in the background."""

    def __init__(self, name: str, text: str, folder: Path, timeout: float):
        self.name = name
        self.timeout = timeout
        self.cpu = 0.0
        self.log = folder / f"{name}.log"
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT)
        self.start = time.monotonic()

    def wait(self) -> str:
        """The run's log once it has ended cleanly, counting the time-out from its start."""
        while True:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - self.start > self.timeout:
                self.stop()
                raise ModelError(f"{self.name}: ngspice ran over {self.timeout:g} s")
            time.sleep(0.2)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        log = self.log.read_text(errors="replace")
        if self.process.returncode != 0:
            raise ModelError(f"{self.name}: ngspice exited with {self.process.returncode} "
                             f"(see {self.log.name})")
        for line in log.splitlines():
            if _FAILURE.search(line) and "warning" not in line.lower():
                raise ModelError(f"{self.name}: {line.strip()}")
        return log

    def stop(self) -> None:
        if self.process.returncode is None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_deck(name: str, text: str, folder: Path, timeout: float) -> str:
    return DeckRun(name, text, folder, timeout).wait()


def beside(record: DeckRun, work):
    """work() while the record runs, then the record's log and work's result.

    A failure of either stops the record and fails the whole.
    """
    try:
        result = work()
    except BaseException:
        record.stop()
        raise
    return record.wait(), result


def echoed(log: str, name: str) -> float:
    match = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ModelError(f"the log has no value of {name}")
    value = float(match[-1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Parameters from the block decks
# ----------------------------------------------------------------------------

def opamp_transfer(table: waves.Waveforms, vdd: float) -> tuple[np.ndarray, np.ndarray, float]:
    """Output levels, the input difference that holds each, and the least gain in range."""
    u = table["u"]
    vo = table["vo"]
    keep = (vo > 0.15) & (vo < vdd - 0.08)
    u, vo = u[keep], vo[keep]
    if u.size < 20:
        raise ModelError("the opamp sweep holds fewer than 20 points inside the output swing")
    order = np.argsort(vo)
    u, vo = u[order], vo[order]
    if np.any(np.diff(vo) <= 0) or np.any(np.diff(u) <= 0):
        raise ModelError("the opamp DC transfer is not monotonic")
    gain = np.gradient(vo, u)
    inside = (vo >= OUTPUT_RANGE[0]) & (vo <= OUTPUT_RANGE[1])
    if not inside.any() or vo[0] > OUTPUT_RANGE[0] or vo[-1] < OUTPUT_RANGE[1]:
        raise ModelError("the opamp sweep does not span the output range")
    least = float(np.min(gain[inside]))
    grid = np.linspace(vo[0], vo[-1], 241)
    return grid, np.interp(grid, vo, u), 20.0 * math.log10(least)


def _crossing(time: np.ndarray, signal: np.ndarray, level: float, after: float,
              rising: bool) -> float:
    above = signal > level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    edges = edges[time[edges] >= after]
    if edges.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing after {after:g} s")
    k = edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k])
                 / (signal[k + 1] - signal[k]))


def step_parameters(table: waves.Waveforms, vdd: float, beta: float) -> dict[str, object]:
    """Phase delays, the top plate's fall, slew rates and unity-gain frequency."""
    time = table.time
    half = 0.5 * vdd
    amp_rise = _crossing(time, table["amp"], half, 500e-9, True)
    amp_fall = _crossing(time, table["amp"], half, amp_rise + 1e-9, False)
    edges = {
        "t_phr_fall": _crossing(time, table["phr"], half, amp_rise, False) - amp_rise,
        "t_hold_rise": _crossing(time, table["hold"], half, amp_rise, True) - amp_rise,
        "t_pha_rise": _crossing(time, table["pha"], half, amp_rise, True) - amp_rise,
        "t_late_rise": _crossing(time, table["pha_late"], half, amp_rise, True) - amp_rise,
        "t_hold_fall": _crossing(time, table["hold"], half, amp_fall, False) - amp_fall,
        "t_pha_fall": _crossing(time, table["pha"], half, amp_fall, False) - amp_fall,
        "t_phr_rise": _crossing(time, table["phr"], half, amp_fall, True) - amp_fall,
    }
    start = amp_rise + edges["t_pha_rise"]
    end = amp_fall + edges["t_hold_fall"]
    phr_rise = amp_fall + edges["t_phr_rise"]

    # Normalised fall of both top plates over the first 40 ns of amplify
    moments = start + np.arange(0.0, 40.0001e-9, 0.25e-9)
    shape = np.zeros(moments.size)
    for name in ("tp", "tn"):
        top = np.interp(moments, time, table[name])
        first, last = top[0], float(np.interp(end, time, table[name]))
        shape += 0.5 * (top - last) / (first - last)
    shape = np.clip(shape, 0.0, 1.0)

    # Slew up in amplify, slew down when reset starts
    window = (time > start) & (time < end)
    slope = np.gradient(table["outp"], time)
    slew_up = float(np.max(slope[window]))
    reset = (time > phr_rise) & (time < phr_rise + 60e-9)
    slew_down = float(-np.min(slope[reset])) if reset.any() else slew_up

    # Difference settling from 30 mV to 3 mV of its final value. The slow tail
    # overshoots by up to about 1.2 mV, so a lower band would time the tail
    # and not the opamp's main pole.
    difference = table["outp"] - table["outn"]
    final = float(np.interp(end, time, difference))
    error = np.abs(difference - final)
    late = window & (time < end - 5e-9)
    t_late = time[late]
    error_late = error[late]
    try:
        t30 = t_late[np.flatnonzero(error_late > 30e-3)[-1]]
        t3 = t_late[np.flatnonzero(error_late > 3e-3)[-1]]
    except IndexError as failure:
        raise ModelError("the difference never exceeds 30 mV in amplify") from failure
    tau = (t3 - t30) / math.log(10.0)
    if tau <= 0:
        raise ModelError("no settling time constant in the step")
    wu = 1.0 / (beta * tau)

    result = {name: value * 1e9 for name, value in edges.items()}
    result.update({
        "slew_up": slew_up, "slew_down": slew_down, "wu": wu, "tau_difference": tau,
        "top_time": (moments - start) * 1e9, "top_shape": shape,
    })
    return result


@dataclass
class Staircase:
    """Samples of the stepping transient after its warm-up.

    level, slope and curvature are the input level per side and its first
    and second derivatives in V/s and V/s^2 at the sampling edge, held the
    output difference at the fall of hold and previous that of the sample
    before. output and opamp_input hold the outputs and vx - s at the end of
    amplify, one column for p and one for n. The slope and curvature are
    zero at the DC levels. The first sample of each stretch of the sine is
    left out.
    """
    level: np.ndarray
    slope: np.ndarray
    curvature: np.ndarray
    held: np.ndarray
    previous: np.ndarray
    output: np.ndarray
    opamp_input: np.ndarray

    @property
    def steady(self) -> np.ndarray:
        return self.slope == 0.0


def staircase(table: waves.Waveforms, warmup: int = 1) -> Staircase:
    """Read the stepping transient sample by sample and check its levels and sine."""
    time = table.time
    half = 0.5 * float(np.max(table["hold"]))
    try:
        opens = sfdr.edge_times(time, table["phr"], half, "falling")
        holds = sfdr.edge_times(time, table["hold"], half, "falling")
    except sfdr.SpectrumError as error:
        raise ModelError(f"stepping transient: {error}") from error
    if (opens.size != holds.size or np.any(opens >= holds)
            or np.any(holds[:-1] >= opens[1:])):
        raise ModelError("stepping transient: the phr and hold edges do not alternate")
    if holds.size - warmup < STAIRCASE_LEVELS + SINE_SAMPLES + 1:
        raise ModelError(f"stepping transient: {holds.size - warmup} samples after the "
                         f"warm-up, {STAIRCASE_LEVELS + SINE_SAMPLES + 1} needed")

    # The input is full*sin(ph) with ph piecewise linear, so both are read
    # from ph, which interpolates exactly between the solver's points
    if "ph" not in table or "dif" not in table:
        raise ModelError("stepping transient: the input's phase ph or level dif is missing")
    phase = table["ph"]
    if np.max(np.abs(table["dif"] - FULL_SCALE * np.sin(phase))) > 1e-6:
        raise ModelError("stepping transient: the input is not full*sin(ph)")

    def at(name: str, moment: float) -> float:
        return float(np.interp(moment, time, table[name]))

    angles = np.interp(opens, time, phase)
    rates = (np.interp(opens + 0.5e-9, time, phase)
             - np.interp(opens - 0.5e-9, time, phase)) / 1e-9
    rates[np.abs(rates) < 1e-3 * FULL_SLOPE / FULL_SCALE] = 0.0

    # A sample on the sine counts once the one before it was on the same
    # sine, so that it follows a sample at its own record's previous phase
    rows = []
    for k in range(warmup, holds.size):
        angle, rate = angles[k], rates[k]
        if rate == 0.0:
            if abs(at("dif", holds[k]) - at("dif", opens[k] + 10e-9)) > 1e-6:
                raise ModelError(f"stepping transient: the input moves in amplify of sample {k}")
        elif (abs(rates[k - 1] - rate) > 1e-6 * abs(rate)
              or abs(angles[k] - angles[k - 1] - rate * (opens[k] - opens[k - 1])) > 1e-6):
            continue
        level = FULL_SCALE * math.sin(angle)
        slope = FULL_SCALE * math.cos(angle) * rate
        end = holds[k] - 0.5e-9
        vx = at("vx", end)
        rows.append((level, slope, -level * rate**2,
                     at("outp", holds[k]) - at("outn", holds[k]),
                     at("outp", holds[k - 1]) - at("outn", holds[k - 1]),
                     at("outp", end), at("outn", end),
                     vx - at("xamp.sp", end), vx - at("xamp.sn", end),
                     at("outp", opens[k]), at("outn", opens[k])))
    data = np.array(rows)
    level, slope, curvature = data[:, 0], data[:, 1], data[:, 2]
    held, previous = data[:, 3], data[:, 4]
    steady = slope == 0.0

    # Distinct DC levels of both signs over the full scale, each a new output level
    if steady.sum() < STAIRCASE_LEVELS:
        raise ModelError(f"stepping transient: {steady.sum()} DC levels, "
                         f"{STAIRCASE_LEVELS} needed")
    order = np.argsort(level[steady])
    if np.min(np.diff(level[steady][order])) < 0.05 * FULL_SCALE:
        raise ModelError("stepping transient: two samples share an input level")
    if level[steady].max() < 0.9 * FULL_SCALE or level[steady].min() > -0.9 * FULL_SCALE:
        raise ModelError("stepping transient: the levels do not span the full scale")
    if np.any(np.diff(held[steady][order]) <= 0):
        raise ModelError("stepping transient: the held difference is not monotonic in level")
    gain = np.polyfit(2.0 * level[steady], held[steady], 1)[0]
    if not 0.9 * GAIN < gain < 1.1 * GAIN:
        raise ModelError(f"stepping transient: gain {gain:.3f} far from {GAIN:g}")

    # The reset loop carries the slope, up to about 12 mV of output difference
    # at the sine's sampling edges
    if np.ptp(data[steady, 9:11]) > 0.01 or np.ptp(data[:, 9:11]) > 0.05:
        raise ModelError("stepping transient: amplify does not start from the reset level")

    # The previous level must not follow the present one, or the memory of
    # the reset cannot be fitted apart from the static transfer
    if abs(np.corrcoef(level[steady], previous[steady])[0, 1]) > 0.8:
        raise ModelError("stepping transient: each level follows the one before it")

    # Samples on the sine of both slopes and levels, within the record's own slope
    moving = ~steady
    if (moving.sum() < SINE_SAMPLES or slope.max() <= 0.0 or slope.min() >= 0.0
            or level[moving].max() < 0.25 * FULL_SCALE
            or level[moving].min() > -0.25 * FULL_SCALE):
        raise ModelError(f"stepping transient: {moving.sum()} samples on the sine, "
                         f"{SINE_SAMPLES} of both slopes and levels needed")
    if np.max(np.abs(slope)) > 1.01 * FULL_SLOPE:
        raise ModelError("stepping transient: the input is steeper than the record's sine")

    return Staircase(level=level, slope=slope, curvature=curvature, held=held,
                     previous=previous, output=data[:, 5:7], opamp_input=data[:, 7:9])


def _separable(column: np.ndarray, others: np.ndarray) -> float:
    """Share of a column that lies outside the span of the others."""
    fit, _, _, _ = np.linalg.lstsq(others, column, rcond=None)
    size = float(np.linalg.norm(column))
    return float(np.linalg.norm(column - others @ fit)) / size if size > 0 else 0.0


def _least_squares(columns: np.ndarray,
                   target: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Coefficients, their sizes over their standard errors, and the residual."""
    fit, _, _, _ = np.linalg.lstsq(columns, target, rcond=None)
    residual = target - columns @ fit
    freedom = target.size - columns.shape[1]
    if freedom < 1:
        raise ModelError("stepping transient: too few samples for the held transfer")
    variance = float(residual @ residual) / freedom
    error = np.sqrt(variance * np.diag(np.linalg.inv(columns.T @ columns)))
    t_value = np.divide(np.abs(fit), error, out=np.full(fit.size, np.inf), where=error > 0)
    return fit, t_value, residual


SLOPE_TERMS = ("slope", "curvature", "slope3", "level_slope2", "slope_level2")
EVEN_TERMS = ("sine_offset", "slope2", "level_slope")


def track_response(steps: Staircase, gain: float, track_lag) -> np.ndarray:
    """Held difference that the model's own track lag gives each sample beyond its level.

    Each top plate lags its input as tau S - tau^2 C to second order, with tau
    = track_lag(v) at the side's own level v, as the model's track does.
    """
    plus, minus = track_lag(VCM + steps.level), track_lag(VCM - steps.level)
    return gain * (-(plus + minus) * steps.slope + (plus**2 + minus**2) * steps.curvature)


def held_transfer(steps: Staircase, caps: dict[str, float], opamp_input,
                  track_lag=None) -> dict[str, object]:
    """Static transfer, one-sample memory and sampled slope of the held difference.

    At the DC levels each held difference is fitted as a + b L + c L^3 + m x,
    with L the input level per side and x half the previous held difference.
    The fit is made on the held difference itself and on what remains once
    the end-of-amplify input difference that the model gives each output
    level, opamp_input(vo), is taken out. The DC transfer, where x follows L,
    is returned at the staircase's DC levels.

    What the samples on the sine hold beyond that remaining fit, and beyond
    the model's own track lag where track_lag(v) gives it, is then fitted as
    s1 S + k C + s3 S^3 + q L S^2 + s2 S L^2, with S the slope and C the
    curvature of the input at the sampling edge, all scaled to the record's
    sine (0.1 V, 0.712 V/us and 5.07 V/us^2), beside the even terms e0 + e1
    S^2 + e2 L S. C stands for the track lag acting on a sine, which the
    record has wherever S does. The even terms keep what the sine holds alike
    at both signs of the input out of the odd ones, and the model does not
    carry them. A term is kept only where its column reaches outside the span
    of those before it. Samples at one slope size cannot tell S^3 from S, and
    are refused. On one sine's path, L^2/A^2 + S^2/Smax^2 = 1, S L^2 equals
    A^2 S - (A^2/Smax^2) S^3 and is left out, so S and S^3 carry it on that
    path and on no other.

    Each term is returned with its size over its standard error.
    """
    steady = steps.steady
    moving = ~steady
    level = steps.level / FULL_SCALE
    slope = steps.slope / FULL_SLOPE
    curvature = steps.curvature / (FULL_SLOPE**2 / FULL_SCALE)
    half_previous = 0.5 * steps.previous
    gain = caps["cs"] / (caps["cf"] - caps["cx"])
    opamp = caps["csum"] / (caps["cf"] - caps["cx"]) * (opamp_input(steps.output[:, 1])
                                                        - opamp_input(steps.output[:, 0]))
    rest = steps.held - opamp

    # Level terms from the DC levels alone
    levels = np.column_stack([np.ones_like(level), level, level**3, half_previous])
    whole, _, residual = _least_squares(levels[steady], steps.held[steady])
    fit, t_value, _ = _least_squares(levels[steady], rest[steady])

    # Slope terms from what the sine holds beyond them and the model's track
    if not np.any(slope):
        raise ModelError("stepping transient: no samples on the sine for the slope terms")
    native = track_response(steps, gain, track_lag) if track_lag else np.zeros(level.size)
    candidates = {"slope": slope, "curvature": curvature, "slope3": slope**3,
                  "level_slope2": level * slope**2, "slope_level2": slope * level**2,
                  "sine_offset": np.ones_like(slope), "slope2": slope**2,
                  "level_slope": level * slope}
    kept, shares = [], {}
    for name in SLOPE_TERMS + EVEN_TERMS:
        column = candidates[name][moving]
        others = np.column_stack([candidates[other][moving] for other in kept] or
                                 [np.zeros(moving.sum())])
        shares[name] = _separable(column, others)
        if shares[name] >= SEPARATION:
            kept.append(name)
        elif name in ("slope", "slope3"):
            raise ModelError(f"stepping transient: the sine's samples cannot tell {name} from "
                             f"the terms before it (share {shares[name]:.1e}), three slope "
                             f"sizes needed")
    beyond = rest[moving] - levels[moving] @ fit - native[moving]
    terms, term_t, term_residual = _least_squares(
        np.column_stack([candidates[name][moving] for name in kept]), beyond)
    size = dict.fromkeys(SLOPE_TERMS + EVEN_TERMS, 0.0) | dict(zip(kept, terms))
    size_t = dict.fromkeys(SLOPE_TERMS + EVEN_TERMS, 0.0) | dict(zip(kept, term_t))

    dc = (whole[0] + whole[1] * level[steady] + whole[2] * level[steady]**3
          + whole[3] * GAIN * steps.level[steady])
    return {
        "dc": dc,
        "memory_ppm": 1e6 * 0.5 * whole[3],
        "residual": float(np.sqrt(np.mean(residual**2))),
        "memory_c1": 0.5 * fit[3],
        "static_c3": fit[2] / FULL_SCALE**3 / (2.0 * GAIN**3),
        "memory_t": float(t_value[3]),
        "static_t": float(t_value[2]),
        "slope_size": size,
        "slope_t": size_t,
        "slope_share": shares,
        "slope_kept": kept,
        "sine_residual": float(np.sqrt(np.mean(term_residual**2))),
        "slope_c1": size["slope"] / FULL_SLOPE,
        "slope_c2": size["slope_level2"] / (FULL_SLOPE * FULL_SCALE**2),
        "slope_c3": size["slope3"] / FULL_SLOPE**3,
        "slope_c4": size["level_slope2"] / (FULL_SCALE * FULL_SLOPE**2),

        # Third harmonic of the record's sine from these terms, signed as
        # static_hd3's, which L S^2 adds to and the cosine part stands across
        "slope_third_sine": -0.25 * size["level_slope2"],
        "slope_third_cosine": 0.25 * (size["slope3"] - size["slope_level2"]),
    }


def least_squares_cubic(x: np.ndarray, y: np.ndarray, middle: float) -> tuple[np.ndarray, float]:
    """Coefficients c0 to c3 of the cubic in x - middle, and the rms residual."""
    x = np.ravel(x)
    y = np.ravel(y)
    if x.size != y.size or np.unique(np.round(x, 6)).size < 5:
        raise ModelError("a least-squares cubic needs at least five distinct points")
    coefficients = np.polyfit(x - middle, y, 3)
    residual = y - np.polyval(coefficients, x - middle)
    return coefficients[::-1], float(np.sqrt(np.mean(residual**2)))


def static_hd3(level: np.ndarray, held: np.ndarray, amplitude: float = FULL_SCALE) -> tuple[float, float]:
    """Third harmonic of a sine through the odd part of a held transfer.

    The transfer is a cubic in the input level per side. Returns the third
    harmonic in dBc and its amplitude at the output in volts, signed.
    """
    coefficients, _ = least_squares_cubic(level, held, 0.0)
    linear, cubic = coefficients[1], coefficients[3]
    third = cubic * amplitude**3 / 4.0
    fundamental = linear * amplitude + 3.0 * cubic * amplitude**3 / 4.0
    if fundamental == 0.0:
        raise ModelError("the held transfer has no fundamental")
    return 20.0 * math.log10(max(abs(third / fundamental), 1e-15)), third


def leakage_parameters(table: waves.Waveforms) -> dict[str, float]:
    level = table["level"]
    leak = table["leak"]
    inside = (level >= INPUT_RANGE[0] - 1e-9) & (level <= INPUT_RANGE[1] + 1e-9)
    if inside.sum() < 3:
        raise ModelError("the leakage sweep does not span the input range")
    slope, intercept = np.polyfit(level[inside], leak[inside], 1)
    middle = 0.5 * (INPUT_RANGE[0] + INPUT_RANGE[1])
    return {"leakage_pct": 100.0 * float(np.max(np.abs(leak[inside]))),
            "leak_at_mid": float(intercept + slope * middle), "leak_slope": float(slope),
            "leak_mid_level": middle}


def compensation_size(netlist: Path) -> tuple[str, str]:
    """Width and length of the opamp's largest cap_cmim, its Cc."""
    text = netlist.read_text()
    section = re.search(r"^\s*\.subckt\s+ermsha_opamp\b.*?^\s*\.ends", text, re.M | re.S | re.I)
    if not section:
        raise ModelError(f"{netlist} has no ermsha_opamp")
    best = None
    for line in section.group(0).splitlines():
        if "cap_cmim" not in line.lower():
            continue
        w = re.search(r"\bw=(\S+)", line)
        l = re.search(r"\bl=(\S+)", line)
        if not (w and l):
            continue
        area = _number(w.group(1)) * _number(l.group(1))
        if best is None or area > best[0]:
            best = (area, w.group(1), l.group(1))
    if best is None:
        raise ModelError("the opamp has no cap_cmim")
    return best[1], best[2]


def _number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ModelError(f"cannot read the number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


class Decks:
    """The block decks of one corner, run one after the other in one folder."""

    def __init__(self, folder: Path, header: Path, netlist: Path, timeout: float = 1200):
        self.folder, self.header, self.netlist, self.timeout = folder, header, netlist, timeout
        self.listed = defined_cells(netlist)
        self.cpu = {}
        spiceinit(folder)

    def run(self, name: str, deck: Path, params: dict[str, str] | None = None) -> str:
        run = DeckRun(name, compose(deck, self.header, self.netlist, self.listed, params),
                      self.folder, self.timeout)
        try:
            return run.wait()
        finally:
            self.cpu[name] = run.cpu


def dc_parameters(decks: Decks, vdd: float) -> dict[str, object]:
    """Opamp DC transfer, track-and-reset leakage and track lag."""
    log = decks.run("opamp_dc", DECKS / "opamp_dc.sp")
    vx = echoed(log, "opamp_vx")
    levels, inputs, gain_db = opamp_transfer(waves.read(decks.folder / "opamp_dc.dat",
                                                        ("u", "vo"), scale="v-sweep"), vdd)

    log = decks.run("tr_leak", DECKS / "tr_leak.sp")
    lag = np.array([[float(a), float(b)] for a, b in
                    re.findall(r"^track_lag (\S+) (\S+)", log, re.M)])
    if lag.shape[0] < 5 or not np.all(lag[:, 1] > 0):
        raise ModelError("the track lag sweep is missing or not positive")
    leakage = leakage_parameters(waves.read(decks.folder / "tr_reset.dat", ("level", "leak"),
                                            scale="v-sweep"))
    return {"vx": vx, "levels": levels, "inputs": inputs, "gain_db": gain_db, "lag": lag,
            "leakage": leakage}


def dc_figures(dc: dict[str, object]) -> list[str]:
    lag = dc["lag"]
    return [
        f"opamp_gain_db = {dc['gain_db']:.3f}",
        f"leakage_pct = {dc['leakage']['leakage_pct']:.5f}",
        f"vx_v = {dc['vx']:.5f}",
        f"tau_track_ns = {float(np.interp(VCM, lag[:, 0], lag[:, 1])) * 1e9:.4f}",
    ]


def block_parameters(folder: Path, header: Path, netlist: Path, vdd: float, temp: float,
                     timeout: float = 1200
                     ) -> tuple[dict, list[str], tuple[np.ndarray, np.ndarray]]:
    """Run every block deck and write the model's parameters to model.params.

    Returns the parameters, the printed figures, and the levels and held
    differences of the DC transfer of the analog path.
    """
    decks = Decks(folder, header, netlist, timeout)
    cc_w, cc_l = compensation_size(netlist)

    log = decks.run("caps", DECKS / "caps.sp", {"cc_w": cc_w, "cc_l": cc_l})
    caps = {"csum": echoed(log, "cap_sum"), "cs": echoed(log, "cap_s"),
            "cf": echoed(log, "cap_f"), "cx": echoed(log, "cap_x"), "cc": echoed(log, "cap_c")}
    caps["cp"] = caps["csum"] - caps["cs"] - caps["cf"] - caps["cx"]
    betar = echoed(log, "reset_betar")
    if caps["cp"] <= 0 or caps["cf"] <= caps["cx"]:
        raise ModelError("the summing-node capacitances are not plausible")
    if not 0.2 < betar < 0.8:
        raise ModelError(f"reset divider {betar:.3f} outside 0.2 to 0.8")
    beta = (caps["cf"] - caps["cx"]) / caps["csum"]

    dc = dc_parameters(decks, vdd)
    levels, inputs, lag, leakage = dc["levels"], dc["inputs"], dc["lag"], dc["leakage"]

    log = decks.run("noise", ROOT / "benches" / "noise.sp")
    noise_rms = echoed(log, "noise_uvrms") * 1e-6

    decks.run("amp_step", DECKS / "amp_step.sp")
    table = waves.read(folder / "amp_step.dat")
    step = step_parameters(table, vdd, beta)
    steps = staircase(table)
    middle = float(np.mean(steps.output))
    offsets = steps.opamp_input - np.interp(steps.output, levels, inputs)
    step_cubic, step_residual = least_squares_cubic(steps.output, offsets, middle)
    held = held_transfer(steps, caps, lambda vo: np.interp(vo, levels, inputs)
                         + np.polyval(step_cubic[::-1], vo - middle),
                         lambda v: np.interp(v, lag[:, 0], lag[:, 1]))
    tau = float(np.interp(VCM, lag[:, 0], lag[:, 1]))
    gain = caps["cs"] / (caps["cf"] - caps["cx"])

    params = {
        "vx": dc["vx"], "betar": betar, "cs": caps["cs"], "cf": caps["cf"], "cx": caps["cx"],
        "cp": caps["cp"],
        "noise_rms": noise_rms,
        "wu": step["wu"], "slew_up": step["slew_up"], "slew_down": step["slew_down"],
    }
    for name in ("leak_at_mid", "leak_slope", "leak_mid_level"):
        params[name] = leakage[name]
    for name in ("t_phr_fall", "t_hold_rise", "t_pha_rise", "t_late_rise", "t_hold_fall",
                 "t_pha_fall", "t_phr_rise"):
        params[name] = step[name]

    lines = [f"# temp_c {temp:g}"]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    lines += [f"opamp_point {vo:.10g} {u:.10g}" for vo, u in zip(levels, inputs)]
    lines += [f"top_point {t:.6g} {g:.8g}" for t, g in zip(step["top_time"], step["top_shape"])]
    lines += [f"lag_point {level:.6g} {tau * 1e9:.10g}" for level, tau in lag]
    lines += [f"step_mid {middle:.6g}"]
    lines += [f"step_c{k} {c:.8e}" for k, c in enumerate(step_cubic)]
    lines += [f"{name} {held[name]:.8e}" for name in ("memory_c1", "static_c3")]
    lines += [f"{name} {held[name]:.8e}" for name in ("slope_c1", "slope_c2", "slope_c3",
                                                       "slope_c4")]
    (folder / "model.params").write_text("\n".join(lines) + "\n")

    printed = dc_figures(dc) + [
        f"betar = {betar:.4f}",
        f"cs_pf = {caps['cs'] * 1e12:.5f}",
        f"cf_pf = {caps['cf'] * 1e12:.5f}",
        f"cx_pf = {caps['cx'] * 1e12:.5f}",
        f"cp_pf = {caps['cp'] * 1e12:.5f}",
        f"cc_pf = {caps['cc'] * 1e12:.5f}",
        f"gain_ratio = {caps['cs'] / (caps['cf'] - caps['cx']):.6f}",
        f"tau_difference_ns = {step['tau_difference'] * 1e9:.4f}",
        f"unity_gain_mhz = {step['wu'] / (2 * math.pi) / 1e6:.3f}",
        f"slew_up_v_per_us = {step['slew_up'] * 1e-6:.4f}",
        f"slew_down_v_per_us = {step['slew_down'] * 1e-6:.4f}",
        f"amplify_ns = {200 - step['t_pha_rise'] + step['t_hold_fall']:.3f}",
        f"model_noise_uvrms = {noise_rms * 1e6:.2f}",
        f"model_temp_c = {temp:g}",
        f"step_offset_span_uv = {np.ptp(offsets) * 1e6:.3f}",
        f"step_fit_residual_uv = {step_residual * 1e6:.3f}",
        f"held_memory_ppm = {held['memory_ppm']:.1f}",
        f"held_fit_residual_uv = {held['residual'] * 1e6:.3f}",
        f"memory_t = {held['memory_t']:.1f}",
        f"static_t = {held['static_t']:.1f}",
    ]
    printed += [f"{name}_uv = {held['slope_size'][name] * 1e6:.3f}"
                for name in SLOPE_TERMS + EVEN_TERMS]
    printed += [f"{name}_t = {held['slope_t'][name]:.1f}" for name in SLOPE_TERMS + EVEN_TERMS]
    printed += [f"{name}_share = {held['slope_share'][name]:.2e}" for name in SLOPE_TERMS]
    printed += [
        f"slope_lag_uv = {-2.0 * gain * tau * FULL_SLOPE * 1e6:.3f}",
        f"curvature_lag_uv = {2.0 * gain * tau**2 * FULL_SLOPE**2 / FULL_SCALE * 1e6:.3f}",
        f"sine_fit_residual_uv = {held['sine_residual'] * 1e6:.3f}",
        f"slope_third_sine_uv = {held['slope_third_sine'] * 1e6:.3f}",
        f"slope_third_cosine_uv = {held['slope_third_cosine'] * 1e6:.3f}",
        f"block_cpu_s = {sum(decks.cpu.values()):.1f}",
        f"step_cpu_s = {decks.cpu['amp_step']:.1f}",
    ]
    return params, printed, (steps.level[steps.steady], held["dc"])


# ----------------------------------------------------------------------------
# Model records in Icarus
# ----------------------------------------------------------------------------

def build_model(folder: Path) -> Path:
    for source in MODEL_SOURCES:
        if not source.exists():
            raise ModelError(f"{source} is missing")
    binary = folder / "ermsha_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "ermsha_record_tb", "-o", str(binary)]
                            + [str(source) for source in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog: " + " ".join(result.stderr.split())[:400])
    return binary


def _record_path(folder: Path, samples: int, noise: bool) -> Path:
    return folder / f"record_{samples}_{'noise' if noise else 'clean'}.dat"


def record_moments(folder: Path, samples: int, noise: bool, params: dict) -> np.ndarray:
    """Sampling edges of a model record, the fall of phr 200 ns before each fall of hold."""
    data = np.loadtxt(_record_path(folder.resolve(), samples, noise), ndmin=2)
    return 1e-9 * (data[:, 0] - 0.001 - 200.0 - params["t_hold_fall"] + params["t_phr_fall"])


def run_record(folder: Path, samples: int, noise: bool, seed: int = 1,
               signal_bin: int = SIGNAL_BIN, record_length: int = 64,
               timeout: int = 3600) -> np.ndarray:
    """Held differences of a coherent record, the warm-up included."""
    folder = folder.resolve()
    if not (folder / "model.params").exists():
        raise ModelError(f"{folder} has no model.params")
    binary = build_model(folder)
    record = _record_path(folder, samples, noise)
    result = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}",
                             f"+noise={int(noise)}", f"+seed={seed}", f"+record={record.name}",
                             f"+fin={SAMPLE_RATE * signal_bin / record_length:.9e}"],
                            cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower() or "fatal" in result.stdout.lower():
        raise ModelError("vvp: " + " ".join((result.stdout + result.stderr).split())[-400:])
    data = np.loadtxt(record, ndmin=2)
    if data.shape[0] != samples:
        raise ModelError(f"the record holds {data.shape[0]} of {samples} samples")
    return data[:, 1] - data[:, 2]


def run_levels(folder: Path, levels: np.ndarray, samples: int = 3,
               timeout: int = 600) -> np.ndarray:
    """Held difference of the model after a few samples at each steady input level."""
    folder = folder.resolve()
    binary = build_model(folder)
    held = []
    for level in levels:
        record = folder / "record_level.dat"
        result = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}",
                                 f"+level={level:.12g}", f"+record={record.name}"],
                                cwd=folder, capture_output=True, text=True, timeout=timeout)
        if result.returncode != 0 or re.search(r"error|fatal", result.stdout, re.I):
            raise ModelError("vvp: " + " ".join((result.stdout + result.stderr).split())[-400:])
        data = np.loadtxt(record, ndmin=2)
        if data.shape[0] != samples:
            raise ModelError(f"the level run at {level:g} V holds {data.shape[0]} of {samples} samples")
        held.append(data[-1, 1] - data[-1, 2])
    return np.array(held)


def held_comparison(folder: Path, transfer: tuple[np.ndarray, np.ndarray]) -> list[str]:
    """Third harmonic of the DC transfer, transistors against the model."""
    levels, transistor = transfer
    model = run_levels(folder, levels)
    transistor_dbc, transistor_third = static_hd3(levels, transistor)
    model_dbc, model_third = static_hd3(levels, model)
    return [
        f"held_hd3_dbc = {transistor_dbc:.3f}",
        f"model_held_hd3_dbc = {model_dbc:.3f}",
        f"held_hd3_error_db = {abs(model_dbc - transistor_dbc):.3f}",
        f"held_third_uv = {transistor_third * 1e6:.3f}",
        f"model_held_third_uv = {model_third * 1e6:.3f}",
        f"held_third_error_uv = {abs(model_third - transistor_third) * 1e6:.3f}",
    ]


def implied_noise(sndr_db: float, amplitude: float = 2.0 * FULL_SCALE) -> float:
    """Input-referred noise in V rms that an SNDR implies for a full-scale sine.

    amplitude is the differential input's peak. The gain of two scales the
    signal and the noise alike at the output, so it cancels.
    """
    output_rms = GAIN * amplitude / math.sqrt(2.0) * 10.0 ** (-sndr_db / 20.0)
    return output_rms / GAIN


def third_parts(held: np.ndarray, moments: np.ndarray,
                frequency: float = SAMPLE_RATE * SIGNAL_BIN / 64) -> tuple[float, float]:
    """Third harmonic of a held record in the sine and cosine phase of its input.

    moments are the sampling edges, at which the input per side is A sin(2
    pi f t). The sine part is signed as static_hd3's third, so that a static
    c L^3 gives c A^3 / 4, and the cosine part is the cos(3 theta) term that
    the slope terms give.
    """
    held = np.ravel(held)
    theta = 2.0 * math.pi * frequency * np.ravel(moments)
    if held.size != theta.size or held.size < 16:
        raise ModelError("a third harmonic needs at least 16 held samples with their moments")
    columns = [np.ones_like(theta)]
    for order in range(1, 6):
        columns += [np.sin(order * theta), np.cos(order * theta)]
    fit, _, _, _ = np.linalg.lstsq(np.column_stack(columns), held, rcond=None)
    return -float(fit[5]), float(fit[6])


def record_figures(held: np.ndarray, record: int, signal_bin: int) -> dict[str, float]:
    samples = held[RECORD_SKIP:RECORD_SKIP + record]
    return {"sfdr_dbc": sfdr.sfdr_dbc(samples, signal_bin),
            "hd3_dbc": sfdr.harmonic_dbc(samples, signal_bin, 3),
            "sndr_db": sfdr.sndr_db(samples, signal_bin)}


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def _signoff_environment() -> tuple[Path, Path, Path, float, float]:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the sign-off environment is incomplete ({error})") from error
    for path in (header, netlist):
        if not path.exists():
            raise ModelError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, vdd, temp


def command_bench() -> list[str]:
    """The block figures that the model's own rows bound, from the DC decks alone."""
    folder, header, netlist, vdd, _ = _signoff_environment()
    decks = Decks(folder, header, netlist)
    lines = dc_figures(dc_parameters(decks, vdd))
    return lines + [f"block_cpu_s = {sum(decks.cpu.values()):.1f}"]


def model_figures(folder: Path, params: dict,
                  transfer: tuple[np.ndarray, np.ndarray]) -> tuple[dict, list[str]]:
    """The model's 64-sample record without noise and its DC transfer against the transistors'."""
    comparison = held_comparison(folder, transfer)
    samples = RECORD_SKIP + 64
    held = run_record(folder, samples, noise=False)
    figures = record_figures(held, 64, SIGNAL_BIN)
    moments = record_moments(folder, samples, False, params)
    sine, cosine = third_parts(held[RECORD_SKIP:], moments[RECORD_SKIP:])
    return figures, comparison + [f"model_third_sine_uv = {sine * 1e6:.3f}",
                                  f"model_third_cosine_uv = {cosine * 1e6:.3f}"]


def command_params() -> list[str]:
    folder, header, netlist, vdd, temp = _signoff_environment()
    params, printed, transfer = block_parameters(folder, header, netlist, vdd, temp)
    figures, comparison = model_figures(folder, params, transfer)
    return printed + comparison + ["model_noise = 0", f"sfdr_dbc = {figures['sfdr_dbc']:.3f}",
                                   f"hd3_dbc = {figures['hd3_dbc']:.3f}"]


_RELTOL = re.compile(r"^(\s*\.options?\b.*\breltol\s*=\s*)(\S+)(.*)$", re.M | re.I)


def deck_reltol(text: str, reltol: str | None = None) -> tuple[str, float]:
    """The deck with the reltol of its one .option line replaced, and the reltol it runs at."""
    found = _RELTOL.findall(text)
    if len(found) != 1:
        raise ModelError(f"the deck has {len(found)} .option lines with reltol, one expected")
    if reltol is not None:
        text = _RELTOL.sub(lambda match: match.group(1) + reltol + match.group(3), text)
    value = float(_RELTOL.search(text).group(2))
    if not 0 < value < 1e-2:
        raise ModelError(f"reltol {value:g} outside 0 to 1e-2")
    return text, value


# Corners whose record at the deck's reltol=1e-5 sits at the solver's floor
# run at 1e-6. With the logic form of the sequencer tt moved by 1.6 dB from
# 1e-5 to 1e-6, and ff_cold by 3.0 dB. At ss_cold and ff_cold the third
# harmonic is below 1 uV and the figure moves by several dB between 1e-5,
# 1e-6 and 1e-7. ss_hot, whose third harmonic is about 6 uV, moved by 0.03 dB
# to 1e-6 and keeps 1e-5 (doc/notes/held-sample-tolerance-floor.md, Section 5).
FLOOR_RELTOL = {"tt": "1e-6", "ss_cold": "1e-6", "ff_cold": "1e-6"}


def record_reltol(corner: str | None, reltol: str | None) -> str | None:
    """The record's reltol: the one asked for, else the corner's floor setting."""
    if reltol is not None:
        return reltol
    return FLOOR_RELTOL.get(corner or "")


def command_sfdr(deck: Path, timeout: float, reltol: str | None = None) -> list[str]:
    folder, header, netlist, vdd, temp = _signoff_environment()
    reltol = record_reltol(os.environ.get("SIGNOFF_CORNER"), reltol)
    spiceinit(folder)
    listed = defined_cells(netlist)

    # Transistor record in the background, block decks beside it
    text, used = deck_reltol(compose(deck, header, netlist, listed), reltol)
    record = DeckRun("sfdr", text, folder, timeout)
    _, (params, printed, transfer) = beside(
        record, lambda: block_parameters(folder, header, netlist, vdd, temp))
    transistor = post.spectral_figures(folder, RECORD_SKIP, 64, SIGNAL_BIN)
    transistor_sfdr = float(re.search(r"^sfdr_dbc = (\S+)", "\n".join(transistor), re.M)[1])

    # The record's third harmonic against its input's phase, with the sampling
    # edges placed from the holds by the block decks' phase delays
    samples = waves.read(folder / "samples.dat", columns=("outd", "strobe"))
    half = 0.5 * float(np.max(samples["strobe"]))
    holds = sfdr.edge_times(samples.time, samples["strobe"], half,
                            "falling")[RECORD_SKIP:RECORD_SKIP + 64]
    moments = holds - 200e-9 - 1e-9 * (params["t_hold_fall"] - params["t_phr_fall"])
    sine, cosine = third_parts(np.interp(holds, samples.time, samples["outd"]), moments)
    transistor += [f"record_third_sine_uv = {sine * 1e6:.3f}",
                   f"record_third_cosine_uv = {cosine * 1e6:.3f}"]

    # Model on the same record, from this corner's block decks
    model, comparison = model_figures(folder, params, transfer)
    kept = ("opamp_gain_db", "leakage_pct", "step_fit_residual_uv", "held_memory_ppm",
            "sine_fit_residual_uv", "slope_third", "block_cpu_s", "step_cpu_s")
    return transistor + [
        f"record_reltol = {used:g}",
        f"record_cpu_s = {record.cpu:.1f}",
        "model_noise = 0",
        f"model_sfdr_dbc = {model['sfdr_dbc']:.3f}",
        f"model_hd3_dbc = {model['hd3_dbc']:.3f}",
        f"model_error_db = {abs(model['sfdr_dbc'] - transistor_sfdr):.3f}",
    ] + comparison + [line for line in printed if line.startswith(kept)]


def _parameter_folder(folder: Path) -> Path:
    """The folder itself, or the one run folder below it that holds model.params."""
    if (folder / "model.params").exists():
        return folder
    found = sorted(folder.glob("**/model.params"))
    if len(found) != 1:
        raise ModelError(f"{folder} holds {len(found)} model.params files below it, one expected")
    return found[0].parent


def command_record(folder: Path, samples: int, noise: bool, seed: int) -> list[str]:
    folder = _parameter_folder(folder)
    bin_ = _coherent_bin(samples)
    held = run_record(folder, RECORD_SKIP + samples, noise=noise, seed=seed, signal_bin=bin_,
                      record_length=samples)
    figures = record_figures(held, samples, bin_)
    lines = [f"samples = {samples}", f"signal_bin = {bin_}", f"noise = {int(noise)}",
             f"sfdr_dbc = {figures['sfdr_dbc']:.3f}", f"hd3_dbc = {figures['hd3_dbc']:.3f}",
             f"sndr_db = {figures['sndr_db']:.3f}"]
    if noise:
        settings = _read_settings(folder / "model.params")
        lines += [f"implied_noise_uvrms = {implied_noise(figures['sndr_db']) * 1e6:.2f}",
                  f"model_noise_uvrms = {settings['noise_rms'] * 1e6:.2f}",
                  f"model_temp_c = {settings['temp_c']:g}"]
    return lines


def _read_settings(path: Path) -> dict[str, float]:
    """Scalar parameters of a model.params file, with the temperature of its comment."""
    settings = {}
    for line in path.read_text().splitlines():
        fields = line.lstrip("# ").split()
        if len(fields) == 2:
            try:
                settings[fields[0]] = float(fields[1])
            except ValueError:
                continue
    for name in ("noise_rms", "temp_c"):
        if name not in settings:
            raise ModelError(f"{path} has no {name}")
    return settings


# Time the sfdr bench keeps after its record's time-out, for the spectral
# figures, the model's record and its DC levels in Icarus
AFTER_RECORD = 600


def _bench_table(text: str, name: str) -> tuple[int, int]:
    """Start and end of the [[bench]] table of that name in a configuration."""
    for match in re.finditer(r"^\[\[bench\]\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S):
        if re.search(rf'^name\s*=\s*"{name}"\s*$', match.group(1), re.M):
            return match.span()
    raise ModelError(f"the configuration has no bench {name}")


def _set_bench(text: str, name: str, command: str, minutes: int) -> str:
    """The configuration with one bench's command and minutes replaced."""
    start, end = _bench_table(text, name)
    table = text[start:end]
    keys = [re.search(rf'^({key}\s*=\s*)(.*)$', table, re.M) for key in ("command", "minutes")]
    if not all(keys):
        raise ModelError(f"the bench {name} has no command with its minutes")
    command_key, minutes_key = keys
    if minutes_key.start() < command_key.start():
        raise ModelError(f"the bench {name} gives its minutes before its command")
    table = (table[:command_key.start()] + f'{command_key.group(1)}"{command}"'
             + table[command_key.end():minutes_key.start()] + f"{minutes_key.group(1)}{minutes}"
             + table[minutes_key.end():])
    return text[:start] + table + text[end:]


def sfdr_timeout(text: str) -> tuple[int, int]:
    """The sfdr record's time-out in seconds and the bench's minutes, from a configuration."""
    start, end = _bench_table(text, "sfdr")
    table = text[start:end]
    timeout = re.search(r'^command\s*=\s*"python3 -m ermsha\.model sfdr\b[^"]*--timeout (\d+)',
                        table, re.M)
    minutes = re.search(r"^minutes\s*=\s*(\d+)\s*$", table, re.M)
    if not (timeout and minutes):
        raise ModelError("the sfdr bench has no explicit --timeout with its minutes")
    return int(timeout.group(1)), int(minutes.group(1))


def tolerance_configuration(source: Path, target: Path, reltol: str, minutes: int) -> None:
    """A copy of the sign-off configuration whose sfdr record runs at another reltol.

    Only the record's deck changes. The block decks keep their own settings.
    Every configuration under signoff/ runs in CI, so the copy is written
    under build/ and never committed.
    """
    _, value = deck_reltol(f".option reltol={reltol}\n", None)
    timeout = 60 * minutes - AFTER_RECORD
    if timeout <= 0:
        raise ModelError(f"{minutes} minutes leave no time for the record")
    command = f"python3 -m ermsha.model sfdr --reltol {value:g} --timeout {timeout}"
    text = _set_bench(source.read_text(), "sfdr", command, minutes)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Written by python3 -m ermsha.model tolerance from {source}, "
                      f"sfdr record at reltol={value:g}\n" + text)


def params_configuration(source: Path, target: Path, minutes: int) -> None:
    """A copy of the sign-off configuration whose model bench runs every block deck.

    The model bench of the sign-off runs only the decks that its rows need.
    The copy's model bench writes the whole model.params and runs the model's
    record, for the long records of make model-sfdr and model-sndr.
    """
    text = _set_bench(source.read_text(), "model", "python3 -m ermsha.model params", minutes)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Written by python3 -m ermsha.model params-config from {source}, "
                      f"model bench with every block deck\n" + text)


def _coherent_bin(samples: int) -> int:
    """The bin of the 1.1328125 MHz input, 29/64 of the sampling rate, in a longer record."""
    bin_ = round(SIGNAL_BIN * samples / 64)
    if bin_ % 2 == 0:
        bin_ += 1
    return bin_


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    commands.add_parser("params")
    sfdr_parser = commands.add_parser("sfdr")
    sfdr_parser.add_argument("--deck", default="benches/sfdr.sp")
    sfdr_parser.add_argument("--timeout", type=int, default=5400, help="of the record, in s")
    sfdr_parser.add_argument("--reltol", help="replaces the corner's own reltol (FLOOR_RELTOL, else the deck's 1e-5)")
    tolerance = commands.add_parser("tolerance")
    tolerance.add_argument("target", type=Path)
    tolerance.add_argument("--reltol", required=True)
    tolerance.add_argument("--minutes", type=int, default=240)
    tolerance.add_argument("--config", type=Path, default=ROOT / "signoff" / "ermsha.toml")
    configuration = commands.add_parser("params-config")
    configuration.add_argument("target", type=Path)
    configuration.add_argument("--minutes", type=int, default=40)
    configuration.add_argument("--config", type=Path, default=ROOT / "signoff" / "ermsha.toml")
    record = commands.add_parser("record")
    record.add_argument("folder", type=Path)
    record.add_argument("--samples", type=int, default=4096)
    record.add_argument("--noise", action="store_true")
    record.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            lines = command_bench()
        elif arguments.command == "params":
            lines = command_params()
        elif arguments.command == "sfdr":
            lines = command_sfdr(ROOT / arguments.deck, arguments.timeout, arguments.reltol)
        elif arguments.command == "tolerance":
            tolerance_configuration(arguments.config, arguments.target, arguments.reltol,
                                    arguments.minutes)
            lines = [f"wrote {arguments.target}"]
        elif arguments.command == "params-config":
            params_configuration(arguments.config, arguments.target, arguments.minutes)
            lines = [f"wrote {arguments.target}"]
        else:
            lines = command_record(arguments.folder, arguments.samples, arguments.noise,
                                   arguments.seed)
    except (ModelError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"ermsha.model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
