# ============================================================================
# latchup.py  N+Activ in PWell beyond 20 um of a substrate tie
# ============================================================================
# Runs in $PYTHON_EXE, which has the klayout module.
#
# The kit's LU.b reads "max. space from any portion of N+Activ inside PWell to
# a pSD-PWell tie is 20 um", but its deck flags only an N+Activ shape that no
# part of the grown ties touches, so a long strip with a tie at each end
# passes however far its middle lies.  This check takes the kit's layers and
# its growth of the ties (40 steps of 0.5 um, octagon-limited) and reports
# every part of N+Activ in PWell that the grown ties do not cover.
import sys

import klayout.db as db

LU_B = 20.0          # um
STEP = 0.5           # um, as the kit's deck grows the ties
OCTAGON = 1          # Region.sized mode, the deck's octagon_limit


def layer(layout, cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def misses(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        sys.exit("latchup: %s has no cell %s" % (path, name))

    # the kit's derivations
    activ = layer(layout, cell, 1)
    nsd_block = layer(layout, cell, 7, 21)
    psd = layer(layout, cell, 14)
    nwell = layer(layout, cell, 31)
    pwell_block = layer(layout, cell, 46, 21)
    digisub = layer(layout, cell, 60)
    chip = db.Region(cell.bbox())
    pwell = chip - pwell_block - nwell - (digisub - digisub.sized(-1))
    nact_fet = (activ - (psd + nsd_block)) & pwell
    ptap = (activ & psd) & pwell

    # ties grown by LU_B in the deck's steps
    grown = ptap.dup()
    step = int(round(STEP / layout.dbu))
    for _ in range(int(round(LU_B / STEP))):
        grown = grown.sized(step, step, OCTAGON)

    out = []
    for polygon in (nact_fet - grown).merged().each():
        box = polygon.bbox()
        out.append((box.center().x * layout.dbu, box.center().y * layout.dbu,
                    polygon.area() * layout.dbu ** 2))

    # farthest part from a tie, to 0.1 um
    reach, grown = 0.0, ptap.dup()
    fine = int(round(0.1 / layout.dbu))
    while not (nact_fet - grown).is_empty() and reach < 2 * LU_B:
        grown = grown.sized(fine, fine, OCTAGON)
        reach += 0.1
    return nact_fet.count(), ptap.count(), sorted(out), reach


def main():
    if len(sys.argv) < 3 or len(sys.argv) % 2 != 1:
        sys.exit("usage: latchup.py GDS CELL [GDS CELL ...]")
    failed = False
    for path, name in zip(sys.argv[1::2], sys.argv[2::2]):
        nact, ties, found, reach = misses(path, name)
        if nact == 0:
            sys.exit("latchup: %s has no N+Activ in PWell" % name)
        print("latchup: %s  %d N+Activ shapes, %d ties, %d parts beyond %g um, farthest %.1f um"
              % (name, nact, ties, len(found), LU_B, reach))
        for x, y, area in found:
            print("latchup: %s  LU.b at (%.3f, %.3f), %.2f um2" % (name, x, y, area))
        failed = failed or bool(found)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
