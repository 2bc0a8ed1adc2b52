# ============================================================================
# ermsha/gmid.py  gm/ID sizing tables of the lv MOS devices
# ============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ermsha import waves

CORNERS = {
    "tt":      ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -20.0),
    "ss_hot":  ("mos_ss", 85.0),
    "ff_cold": ("mos_ff", -20.0),
}
DEVICES = {
    "nmos": ("sg13_lv_nmos", 1.0),
    "pmos": ("sg13_lv_pmos", -1.0),
}
LENGTHS_UM       = (0.13, 0.25, 0.5, 1.0, 2.0)
DRAIN_V          = (0.3, 0.6)
WIDTH_UM         = 10.0
FINGERS          = 2
GATE_STOP_V      = 1.2
GATE_STEP_V      = 0.01
SUMMARY_TARGETS  = (8.0, 12.0, 16.0, 20.0)
SUMMARY_LENGTHS  = (0.13, 0.5, 1.0)
QUANTITIES       = ("ids", "gm", "gds", "cgg", "vth")
COLUMNS          = ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth")
MOST_JOBS        = 2
RUN_TIMEOUT_S    = 300


class GmidError(RuntimeError):
    pass


def _tag(value: float) -> str:
    return f"{value:g}".replace(".", "p")


def _instance(device: str, length: float, drain: float) -> str:
    return f"x{device[0]}_l{_tag(length)}_d{_tag(drain)}"


def _probe(device: str, length: float, drain: float, quantity: str) -> str:
    # the kit wraps the PSP model in a subcircuit, the inner device is N<subckt>
    subckt = DEVICES[device][0]
    return f"@n.{_instance(device, length, drain)}.n{subckt}[{quantity}]"


# ----------------------------------------------------------------------------
# deck and run
# ----------------------------------------------------------------------------

def write_deck(folder: Path, device: str, corner: str, models: Path) -> Path:
    subckt, polarity = DEVICES[device]
    library, temperature = CORNERS[corner]
    name = f"gmid_{device}_{corner}"

    lines = [
        f"{name}  dc sweep of {subckt} for gm/ID tables",
        f".lib {models / 'cornerMOSlv.lib'} {library}",
        f".temp {temperature:g}",
        "",
        "vg g 0 0",
    ]
    probes = []
    for length in LENGTHS_UM:
        for drain in DRAIN_V:
            instance = _instance(device, length, drain)
            node = f"d{instance[1:]}"
            lines.append(f"v{node} {node} 0 {polarity * drain:g}")
            lines.append(f"{instance} {node} g 0 0 {subckt} "
                         f"w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
            probes += [_probe(device, length, drain, quantity) for quantity in QUANTITIES]

    lines += [
        "",
        ".control",
        "save " + " ".join(probes),
        f"dc vg {min(0.0, polarity * GATE_STOP_V):g} {max(0.0, polarity * GATE_STOP_V):g} "
        f"{GATE_STEP_V:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def prepare(folder: Path, pdk_root: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def run_deck(deck: Path) -> waves.Waveforms:
    data = deck.with_suffix(".dat")
    data.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise GmidError(f"{deck}: ngspice failed, see {deck.with_suffix('.log')}")
    return waves.read(data, scale="v-sweep")


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def table(sweep: waves.Waveforms, device: str, length: float, drain: float) -> np.ndarray:
    """Rows of COLUMNS for one device, length and drain voltage."""
    points = round(GATE_STOP_V / GATE_STEP_V) + 1
    if sweep.time.size != points:
        raise GmidError(f"{sweep.path}: {sweep.time.size} sweep points, {points} expected")
    values = {quantity: np.abs(sweep[_probe(device, length, drain, quantity)])
              for quantity in QUANTITIES}

    # the pmos deck sweeps negative gate and drain voltages, so magnitudes are kept
    order = np.argsort(np.abs(sweep.time))
    values = {quantity: trace[order] for quantity, trace in values.items()}
    current = np.maximum(values["ids"], 1e-30)
    gm = values["gm"]
    rows = np.column_stack([
        np.round(np.abs(sweep.time)[order], 9),
        current / WIDTH_UM,
        gm / current,
        gm / np.maximum(values["gds"], 1e-30),
        gm / (2.0 * math.pi * np.maximum(values["cgg"], 1e-30)),
        values["vth"],
    ])
    return rows


def write_csv(path: Path, rows: np.ndarray) -> None:
    np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6e")


def at_gm_id(rows: np.ndarray, target: float) -> tuple[float, float, float] | None:
    """VGS, ID/W and gm/gds where gm/ID falls through ``target``, above its peak."""
    vgs, id_per_um, gm_id, gm_gds = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]

    # Below the weak-inversion peak gm/ID is set by junction and gate leakage,
    # so the search starts at the peak.
    peak = int(np.argmax(gm_id))
    for index in range(peak + 1, len(vgs)):
        if gm_id[index] <= target < gm_id[index - 1]:
            share = (gm_id[index - 1] - target) / (gm_id[index - 1] - gm_id[index])
            below = index - 1
            return (vgs[below] + share * (vgs[index] - vgs[below]),
                    math.exp(math.log(id_per_um[below])
                             + share * math.log(id_per_um[index] / id_per_um[below])),
                    gm_gds[below] + share * (gm_gds[index] - gm_gds[below]))
    return None


def summary(tables: dict) -> str:
    lines = [
        f"gm/ID sizing summary, W = {WIDTH_UM:g} um, ng = {FINGERS}, "
        "VGS and VDS as magnitudes",
        "",
        f"{'device':<7}{'corner':<9}{'L_um':>6}{'VDS_V':>7}{'gm_id':>7}"
        f"{'VGS_V':>9}{'ID/W_A/um':>12}{'gm/gds':>9}",
    ]
    keys = sorted(tables, key=lambda key: (list(DEVICES).index(key[0]),
                                           list(CORNERS).index(key[1]), key[2], key[3]))
    for device, corner, length, drain in keys:
        if length not in SUMMARY_LENGTHS:
            continue
        rows = tables[device, corner, length, drain]
        for target in SUMMARY_TARGETS:
            point = at_gm_id(rows, target)
            prefix = f"{device:<7}{corner:<9}{length:>6.2f}{drain:>7.1f}{target:>7.0f}"
            if point is None:
                lines.append(f"{prefix}{'-':>9}{'-':>12}{'-':>9}")
            else:
                vgs, id_per_um, gm_gds = point
                lines.append(f"{prefix}{vgs:>9.3f}{id_per_um:>12.3e}{gm_gds:>9.1f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.gmid")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--work", type=Path, help="deck folder (default OUT/decks)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    arguments = parser.parse_args(argv)

    corners = [corner.strip() for corner in arguments.corners.split(",") if corner.strip()]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        parser.error(f"unknown corner {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    work = arguments.work or arguments.out / "decks"
    jobs = min(max(arguments.jobs, 1), MOST_JOBS)

    try:
        prepare(work, pdk_root)
        arguments.out.mkdir(parents=True, exist_ok=True)
        plan = [(device, corner) for corner in corners for device in DEVICES]
        decks = [write_deck(work, device, corner, models) for device, corner in plan]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            sweeps = list(pool.map(run_deck, decks))

        tables = {}
        for (device, corner), sweep in zip(plan, sweeps):
            for length in LENGTHS_UM:
                for drain in DRAIN_V:
                    rows = table(sweep, device, length, drain)
                    tables[device, corner, length, drain] = rows
                    write_csv(arguments.out / f"{device}_l{length:g}_vds{drain:g}_{corner}.csv",
                              rows)
        (arguments.out / "summary.txt").write_text(summary(tables))
    except (OSError, ValueError, GmidError, subprocess.SubprocessError) as error:
        print(f"ermsha.gmid: {error}", file=sys.stderr)
        return 1

    print(f"{len(tables)} tables and summary.txt in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
