# ============================================================================
# ermsha/edges.py  hold-edge spacing and held-sample comparison of records
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ermsha import sfdr, waves

SAMPLE_PERIOD = 400e-9
SIGNAL_BIN = 29
RECORD_SKIP = 3
RECORD = 64


class EdgeError(ValueError):
    """A record whose edges or samples cannot be measured."""


# ----------------------------------------------------------------------------
# Hold falls
# ----------------------------------------------------------------------------

def hold_falls(table: waves.Waveforms) -> np.ndarray:
    """Times at which the hold strobe falls through half of its top."""
    strobe = table["strobe"]
    top = float(np.max(strobe))
    if top <= 0.0:
        raise EdgeError(f"{table.path}: strobe never rises above 0 V")
    return sfdr.edge_times(table.time, strobe, 0.5 * top, "falling")


def spacing(moments, period: float = SAMPLE_PERIOD) -> dict[str, float]:
    """Worst deviation of the spacing of successive falls from the period.

    The grid figure is the worst deviation of any fall from the first fall
    plus its multiple of the period, so a slow drift shows there.
    """
    moments = np.asarray(moments, dtype=float)
    if moments.size < 2:
        raise EdgeError(f"{moments.size} hold falls, at least 2 needed")
    if not (math.isfinite(period) and period > 0.0):
        raise EdgeError(f"period {period!r} is not a positive time")
    gaps = np.diff(moments)
    steps = np.rint(gaps / period)
    if np.any(steps != 1):
        index = int(np.argmax(steps != 1))
        raise EdgeError(f"falls {index} and {index + 1} lie {gaps[index]:.6g} s apart, "
                        f"not one period of {period:.6g} s")
    spacing_error = gaps - period
    grid_error = moments - moments[0] - period * np.arange(moments.size)
    worst = int(np.argmax(np.abs(spacing_error)))
    return {"hold_falls": moments.size,
            "spacing_error_ps": float(np.abs(spacing_error[worst])) * 1e12,
            "worst_gap": worst + 1,
            "worst_gap_at_s": float(moments[worst + 1]),
            "grid_error_ps": float(np.max(np.abs(grid_error))) * 1e12}


# ----------------------------------------------------------------------------
# Held samples against a reference record
# ----------------------------------------------------------------------------

def held_samples(table: waves.Waveforms, skip: int = RECORD_SKIP,
                 record: int = RECORD) -> np.ndarray:
    moments = hold_falls(table)
    if moments.size < skip + record:
        raise EdgeError(f"{table.path}: {moments.size} hold falls, "
                        f"{skip + record} needed for samples {skip} to {skip + record - 1}")
    return np.interp(moments[skip:skip + record], table.time, table["outd"])


def fundamental(samples: np.ndarray, signal_bin: int) -> complex:
    """Complex amplitude of the record's coherent fundamental."""
    index = np.arange(samples.size)
    return 2.0 * np.sum(samples * np.exp(-2j * np.pi * signal_bin * index / samples.size)) \
        / samples.size


def compare(reference, record, signal_bin: int = SIGNAL_BIN,
            sample_period: float = SAMPLE_PERIOD) -> dict[str, float]:
    """Difference of two records once a time shift of the fundamental and an
    offset are fitted out.

    The reference's fundamental is moved to the record's phase, which is
    what a constant shift of every sampling instant does to it, and the mean
    of what is left is taken as the offset.
    """
    reference = np.asarray(reference, dtype=float)
    record = np.asarray(record, dtype=float)
    if reference.size != record.size:
        raise EdgeError(f"records of {reference.size} and {record.size} samples")
    if reference.size < sfdr.MINIMUM_RECORD or not 0 < signal_bin < reference.size / 2:
        raise EdgeError(f"bin {signal_bin} does not fit a record of {reference.size} samples")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(record))):
        raise EdgeError("a record holds NaN or inf")

    first = fundamental(reference, signal_bin)
    second = fundamental(record, signal_bin)
    if abs(first) == 0.0 or abs(second) == 0.0:
        raise EdgeError(f"a record has no fundamental in bin {signal_bin}")
    turn = np.angle(second / first)
    index = np.arange(reference.size)
    rotation = np.exp(2j * np.pi * signal_bin * index / reference.size)
    moved = reference + np.real(first * rotation * (np.exp(1j * turn) - 1.0))

    difference = record - moved
    offset = float(np.mean(difference))
    residual = difference - offset
    frequency = signal_bin / (reference.size * sample_period)
    return {"shift_ps": float(turn / (2.0 * np.pi * frequency)) * 1e12,
            "offset_uv": offset * 1e6,
            "residual_rms_uv": float(np.sqrt(np.mean(residual ** 2))) * 1e6,
            "residual_max_uv": float(np.max(np.abs(residual))) * 1e6,
            "amplitude_ratio": abs(second) / abs(first)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def record_file(path: str) -> Path:
    path = Path(path)
    return path / "samples.dat" if path.is_dir() else path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.edges")
    commands = parser.add_subparsers(dest="command", required=True)
    spacing_parser = commands.add_parser("spacing", help="hold-fall spacing of one record")
    spacing_parser.add_argument("record", help="samples.dat of the sfdr deck, or its folder")
    spacing_parser.add_argument("--period", type=float, default=SAMPLE_PERIOD)
    spacing_parser.add_argument("--skip", type=int, default=0, help="falls left out at the start")
    compare_parser = commands.add_parser("compare", help="held samples of two records")
    compare_parser.add_argument("reference")
    compare_parser.add_argument("record")
    compare_parser.add_argument("--skip", type=int, default=RECORD_SKIP)
    compare_parser.add_argument("--samples", type=int, default=RECORD)
    compare_parser.add_argument("--bin", type=int, default=SIGNAL_BIN)
    compare_parser.add_argument("--period", type=float, default=SAMPLE_PERIOD)
    options = parser.parse_args(argv)

    try:
        if options.command == "spacing":
            if options.skip < 0:
                raise EdgeError(f"skip of {options.skip} falls is negative")
            table = waves.read(record_file(options.record), columns=("strobe",))
            figures = spacing(hold_falls(table)[options.skip:], options.period)
            lines = [f"hold_falls = {figures['hold_falls']}",
                     f"spacing_error_ps = {figures['spacing_error_ps']:.6f}",
                     f"grid_error_ps = {figures['grid_error_ps']:.6f}",
                     f"worst gap: fall {figures['worst_gap']} at {figures['worst_gap_at_s']:.9g} s"]
        else:
            if options.skip < 0 or options.samples < 1:
                raise EdgeError("skip must not be negative and samples must be positive")
            held = [held_samples(waves.read(record_file(path), columns=("outd", "strobe")),
                                 options.skip, options.samples)
                    for path in (options.reference, options.record)]
            figures = compare(*held, signal_bin=options.bin, sample_period=options.period)
            lines = [f"shift_ps = {figures['shift_ps']:.3f}",
                     f"offset_uv = {figures['offset_uv']:.3f}",
                     f"residual_rms_uv = {figures['residual_rms_uv']:.4f}",
                     f"residual_max_uv = {figures['residual_max_uv']:.4f}",
                     f"amplitude_ratio = {figures['amplitude_ratio']:.9f}"]
    except (ValueError, OSError) as error:
        print(f"ermsha.edges: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
