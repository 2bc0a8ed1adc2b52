# ============================================================================
# breakdown.py  noise bench terms by device group
# ============================================================================
"""Split the noise bench's terms by device group.

Each group's MOS devices are switched to a copy of the kit's model whose
thermal and flicker noise coefficients are zero, the noise deck that
`signoff sim` wrote is run again, and the group's share is the drop in
noise power. Shares of uncorrelated sources add, so the shares and the
residue of the run with every MOS device quiet sum to the whole.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# (subcircuit, instances), "" for the deck's top level
GROUPS = {
    "input pair":      [("ermsha_opamp", ["xmpim", "xmpip"])],
    "tail":            [("ermsha_opamp", ["xmptl"])],
    "folding sinks":   [("ermsha_opamp", ["xmnsd", "xmnsx"])],
    "NMOS cascodes":   [("ermsha_opamp", ["xmncd", "xmncx"])],
    "PMOS cascodes":   [("ermsha_opamp", ["xmpcd", "xmpcx"])],
    "mirror load":     [("ermsha_opamp", ["xmpld", "xmplx"])],
    "output NMOS":     [("ermsha_opamp", ["xmno"])],
    "output PMOS":     [("ermsha_opamp", ["xmpo"])],
    "opamp bias":      [("ermsha_opamp", ["xmnib", "xmnbp", "xmpbp", "xmpcn", "xmncn",
                                          "xmncp", "xmpcp", "xmnbo", "xmpbo"])],
    "bias and vx":     [("ermsha_bias", None)],
    "core switches":   [("ermsha_amp_net", None)],
    "front end":       [("ermsha_tr", None)],
    "next stage":      [("", ["xlhp", "xlbp", "xlhn", "xlbn"])],
}

FIGURE = re.compile(r"^(track_uv|amplify_uv|noise_uvrms)\s*=\s*(\S+)", re.M)


# ----------------------------------------------------------------------------
# Quiet device models
# ----------------------------------------------------------------------------

def quiet_library(folder):
    """Write quiet.lib with sg13_lv_nmos_quiet and sg13_lv_pmos_quiet."""
    parameters = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    parameters = re.sub(r"(\bfnto\s*=\s*)\S+", r"\g<1>0.0", parameters)
    parameters = re.sub(r"(\bnf[abc]lw\s*=\s*)\S+", r"\g<1>0.0", parameters)
    (folder / "quiet_parm.lib").write_text(parameters)

    source = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    cells = []
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", source, re.M | re.S)
        if not match:
            raise SystemExit(f"breakdown: no subcircuit {name} in the kit's models")
        text = match.group(0).replace(f"{name} ", f"{name}_quiet ", 1)
        text = re.sub(r"\.ends\b.*$", f".ends {name}_quiet", text)
        text = text.replace(".include sg13g2_moslv_parm.lib",
                            f".include {(folder / 'quiet_parm.lib').resolve()}")
        if "quiet_parm.lib" not in text:
            raise SystemExit(f"breakdown: {name} does not include its parameter file")
        cells.append(text)
    (folder / "quiet.lib").write_text("\n".join(cells) + "\n")


def silence(text, subckt, instances):
    """Switch the named instances (None: every MOS) of one subcircuit to quiet models."""
    lines = text.split("\n")
    inside = subckt == ""
    changed = 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = subckt == ""
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        if instances is not None and words[0].lower() not in instances:
            continue
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if model in words:
                words[words.index(model)] = model + "_quiet"
                lines[number] = " ".join(words)
                changed += 1
    wanted = None if instances is None else len(instances)
    if changed == 0 or (wanted is not None and changed != wanted):
        raise SystemExit(f"breakdown: {subckt or 'top'} {instances}: {changed} devices switched")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(source, folder, groups):
    """Run the noise deck with the named groups quiet and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    for group in groups:
        for subckt, instances in GROUPS[group]:
            if subckt:
                cells = silence(cells, subckt, instances)
            else:
                deck = silence(deck, subckt, instances)
    deck = deck.replace(".include cells.spice",
                        f".include {(folder.parent / 'quiet.lib').resolve()}\n.include cells.spice", 1)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(MODELS.parent / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0 or len(figures) != 3 or "error" in result.stdout.lower():
        raise SystemExit(f"breakdown: the run in {folder} failed")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="a noise run folder written by signoff sim")
    parser.add_argument("--out", type=Path, default=Path("build/breakdown"))
    args = parser.parse_args(argv)

    if not (args.run / "run.sp").is_file() or not (args.run / "cells.spice").is_file():
        raise SystemExit(f"breakdown: {args.run} holds no run.sp and cells.spice")
    args.out.mkdir(parents=True, exist_ok=True)
    quiet_library(args.out)

    whole = run(args.run, args.out / "whole", [])
    rows = []
    for group in GROUPS:
        part = run(args.run, args.out / re.sub(r"\W+", "_", group), [group])
        rows.append((group,
                     whole["track_uv"] ** 2 - part["track_uv"] ** 2,
                     whole["amplify_uv"] ** 2 - part["amplify_uv"] ** 2))
    residue = run(args.run, args.out / "residue", list(GROUPS))
    rows.append(("resistors (residue)", residue["track_uv"] ** 2, residue["amplify_uv"] ** 2))

    print(f"{'group':22s} {'track uV2':>10s} {'share':>6s} {'amplify uV2':>12s} {'share':>6s}")
    for group, track, amplify in rows:
        print(f"{group:22s} {track:10.0f} {100 * track / whole['track_uv'] ** 2:5.1f}% "
              f"{amplify:12.0f} {100 * amplify / whole['amplify_uv'] ** 2:5.1f}%")
    print(f"{'sum of rows':22s} {sum(r[1] for r in rows):10.0f} {'':6s} {sum(r[2] for r in rows):12.0f}")
    print(f"{'whole':22s} {whole['track_uv'] ** 2:10.0f} {'':6s} {whole['amplify_uv'] ** 2:12.0f}")
    print(f"track_uv = {whole['track_uv']}")
    print(f"amplify_uv = {whole['amplify_uv']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
