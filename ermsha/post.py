# ============================================================================
# ermsha/post.py  figures from a bench deck's waveform files
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ermsha import rails, sfdr, waves

RAIL_FLOOR_MV = 0.001
RAIL_STEP_BEYOND = 0.001


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def _held(table: waves.Waveforms, skip: int) -> np.ndarray:
    strobe = table["strobe"]
    top = float(np.max(strobe))
    if top <= 0.0:
        raise ValueError(f"{table.path}: strobe never rises above 0 V")
    moments = sfdr.edge_times(table.time, strobe, 0.5 * top, "falling")
    if skip < 0:
        raise ValueError(f"skip of {skip} samples is negative")
    return moments[skip:]


# ----------------------------------------------------------------------------
# sfdr and rail excursion
# ----------------------------------------------------------------------------

def _powered(vdd: np.ndarray) -> np.ndarray:
    final = float(vdd[-1])
    if final <= 0.0:
        raise ValueError("vdd never rises above 0 V")
    up = np.flatnonzero(vdd >= 0.99 * final)
    return np.arange(vdd.size) >= up[0]


def spectral_figures(folder: Path, skip: int, record: int, signal_bin: int) -> list[str]:
    samples = waves.read(folder / "samples.dat", columns=("outd", "strobe"))
    moments = _held(samples, skip)
    if moments.size < record:
        raise ValueError(f"{moments.size} held samples after skipping {skip}, {record} needed")
    held = np.interp(moments[:record], samples.time, samples["outd"])

    lines = [
        f"sfdr_dbc = {sfdr.sfdr_dbc(held, signal_bin):.3f}",
        f"hd2_dbc = {sfdr.harmonic_dbc(held, signal_bin, 2):.3f}",
        f"hd3_dbc = {sfdr.harmonic_dbc(held, signal_bin, 3):.3f}",
        f"fund_v = {sfdr.fundamental_amplitude(held, signal_bin):.6g}",
    ]
    return lines + rail_figures(folder)


def rail_figures(folder: Path) -> list[str]:
    supply = waves.read(folder / "rails.dat", columns=("vdd", "vss"))
    fixed = {supply.scale, supply.column_name("vdd"), supply.column_name("vss")}
    # The column inputs are applied before the supply ramps, so the scan
    # starts once vdd is within 1 % of its final value.
    powered = _powered(supply["vdd"])
    nodes = {name: supply[name][powered] for name in supply if name not in fixed}
    worst = rails.rail_excursion(supply.time[powered], nodes, supply["vdd"][powered],
                                 supply["vss"][powered])

    # a clean circuit prints 0.001 mV, never 0 or its negative margin
    excursion_mv = max(1000.0 * worst.volts, RAIL_FLOOR_MV)
    return [f"rail_excursion_mv = {excursion_mv:.3f}",
            f"worst rail node: {worst.node} at {worst.time:.6g} s"]


def step_figures(folder: Path, lines: list[str], fine_step: float) -> list[str]:
    """How finely the solver sampled the named lines wherever they left a rail by over 1 mV."""
    if not lines:
        raise ValueError("no line named for the step check")
    if not fine_step > 0:
        raise ValueError(f"fine step of {fine_step:g} s is not positive")
    supply = waves.read(folder / "rails.dat", columns=("vdd", "vss", *lines))
    powered = _powered(supply["vdd"])
    coarse, largest = 0, 0.0
    for name in lines:
        count, step = rails.coarse_steps(supply.time[powered], supply[name][powered],
                                         supply["vdd"][powered], supply["vss"][powered],
                                         RAIL_STEP_BEYOND, fine_step)
        coarse += count
        largest = max(largest, step)
    return [f"coarse_points = {coarse}", f"peak_step_ps = {largest * 1e12:.2f}"]


# ----------------------------------------------------------------------------
# gain and output offset
# ----------------------------------------------------------------------------

def _levels(text: str | None) -> np.ndarray | None:
    if text is None:
        return None
    try:
        levels = np.array([float(item) for item in text.split(",")])
    except ValueError:
        raise UsageError(f"--levels '{text}' is not a comma-separated list of volts") from None
    if levels.size < 3 or np.unique(levels).size != levels.size or not np.all(np.isfinite(levels)):
        raise UsageError("--levels needs at least 3 distinct finite values")
    return levels


def gain_figures(folder: Path, skip: int, levels: np.ndarray | None) -> list[str]:
    table = waves.read(folder / "gain.dat", columns=("vin", "outd", "strobe"))
    moments = _held(table, skip)
    vin = np.interp(moments, table.time, table["vin"])
    outd = np.interp(moments, table.time, table["outd"])

    if levels is None:
        present = np.unique(np.round(vin, 6))
    else:
        # Each pair is tied to a named level, so a strobe edge that lands on
        # an input step fails instead of adding a point between two levels.
        tolerance = 0.01 * np.min(np.diff(np.sort(levels)))
        nearest = np.argmin(np.abs(vin[:, None] - levels[None, :]), axis=1)
        stray = np.abs(vin - levels[nearest]) > tolerance
        if np.any(stray):
            index = int(np.argmax(stray))
            raise ValueError(
                f"vin = {vin[index]:.6g} V at {moments[index]:.6g} s matches no level")
        present = np.unique(nearest)
    if present.size < 3:
        raise ValueError(f"{present.size} distinct vin levels in the held samples, 3 needed")

    slope, intercept = np.polyfit(vin, outd, 1)
    return [f"gain = {slope:.5f}", f"offset_out_mv = {1000.0 * intercept:.3f}"]


# ----------------------------------------------------------------------------
# output common-mode drift
# ----------------------------------------------------------------------------

def drift_figures(folder: Path, skip: int, record: int) -> list[str]:
    table = waves.read(folder / "common.dat", columns=("outc", "strobe"))
    moments = _held(table, skip)
    if moments.size < record:
        raise ValueError(f"{moments.size} held samples after skipping {skip}, {record} needed")
    held = np.interp(moments[:record], table.time, table["outc"])
    drift_mv = 1000.0 * float(np.max(held) - np.min(held))
    return [f"drift_mv = {drift_mv:.4f}", f"common_mode_v = {float(np.mean(held)):.5f}"]


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def _one_line(error: Exception) -> str:
    return " ".join(str(error).split())


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ermsha.post")
    kinds = parser.add_subparsers(dest="kind", required=True)

    spectral = kinds.add_parser("sfdr")
    spectral.add_argument("--skip", type=int, default=0)
    spectral.add_argument("--record", type=int, default=64)
    spectral.add_argument("--bin", type=int, default=29)

    gain = kinds.add_parser("gain")
    gain.add_argument("--skip", type=int, default=0)
    gain.add_argument("--levels")

    scan = kinds.add_parser("rails")
    scan.add_argument("--lines", help="columns whose excursions must be finely sampled, comma-separated")
    scan.add_argument("--fine-step", type=float, default=6.25e-12)

    drift = kinds.add_parser("drift")
    drift.add_argument("--skip", type=int, default=0)
    drift.add_argument("--record", type=int, default=32)

    # argparse takes "-0.2,0,0.2" for an option, so the list is glued to its flag
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 1):
        if argv[index] == "--levels":
            argv[index:index + 2] = [f"--levels={argv[index + 1]}"]
            break

    # Figures are printed only after every measurement has passed, so a
    # failure never leaves a partial set for the signoff table.
    try:
        arguments = parser.parse_args(argv)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise UsageError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        if arguments.kind == "sfdr":
            lines = spectral_figures(folder, arguments.skip, arguments.record, arguments.bin)
        elif arguments.kind == "rails":
            lines = rail_figures(folder)
            if arguments.lines is not None:
                lines += step_figures(folder, arguments.lines.split(","), arguments.fine_step)
        elif arguments.kind == "drift":
            lines = drift_figures(folder, arguments.skip, arguments.record)
        else:
            lines = gain_figures(folder, arguments.skip, _levels(arguments.levels))
    except (ValueError, OSError) as error:
        print(f"ermsha.post: {_one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"ermsha.post: internal error, {type(error).__name__}: {_one_line(error)}",
              file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
