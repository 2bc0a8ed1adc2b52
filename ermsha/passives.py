# ============================================================================
# ermsha/passives.py  a bench deck at its corner with other passives
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from ermsha import model, post

SECTIONS = ("res", "cap", "hbt")
CORNERS = ("bcs", "wcs", "typ")


class PassivesError(ValueError):
    pass


def swap_passives(header: str, corner: str) -> str:
    """The header with its resistor, capacitor and HBT sections set to one corner.

    Each section must be loaded exactly once, so that a header of another
    shape fails instead of keeping the corner's own passives.
    """
    if corner not in CORNERS:
        raise PassivesError(f"passive corner '{corner}' is not one of {', '.join(CORNERS)}")
    for section in SECTIONS:
        pattern = re.compile(rf"^(\.lib\s+\S+/corner{section.upper()}\.lib\s+){section}_\w+\s*$",
                             re.M | re.I)
        header, count = pattern.subn(lambda match: f"{match.group(1)}{section}_{corner}", header)
        if count != 1:
            raise PassivesError(f"the header loads the {section} section {count} times, once expected")
    return header


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def command_rails(deck: Path, corner: str, timeout: float, lines: list[str],
                  fine_step: float) -> list[str]:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise PassivesError(f"the sign-off environment has no {error}") from None
    folder.mkdir(parents=True, exist_ok=True)

    swapped = folder / f"header_{corner}.spice"
    note = f"* res, cap and hbt sections set to {corner} by ermsha.passives\n"
    swapped.write_text(note + swap_passives(header.read_text(), corner))
    model.spiceinit(folder)
    text = model.compose(deck, swapped, netlist, model.defined_cells(netlist))
    run = model.DeckRun("rails", text, folder, timeout)
    run.wait()
    return (post.rail_figures(folder) + post.step_figures(folder, lines, fine_step)
            + [f"rails_cpu_s = {run.cpu:.1f}"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.passives")
    parser.add_argument("corner", help="bcs, wcs or typ")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--timeout", type=float, default=1800)
    parser.add_argument("--lines", required=True,
                        help="columns whose excursions must be finely sampled, comma-separated")
    parser.add_argument("--fine-step", type=float, default=6.25e-12)
    arguments = parser.parse_args(argv)
    try:
        lines = command_rails(arguments.deck, arguments.corner, arguments.timeout,
                              arguments.lines.split(","), arguments.fine_step)
    except (ValueError, OSError, model.ModelError) as error:
        print(f"ermsha.passives: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
