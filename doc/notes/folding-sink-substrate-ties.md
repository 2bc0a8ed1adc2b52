# Folding sinks beyond 20 um of a substrate tie

## 1 Failure

Parts of the opamp's folding sinks lay more than 20 um from a substrate tie, which LU.b of the kit forbids for any portion of N+Activ in PWell. `make latchup` on a copy of the tree with the earlier layout/ermsha_layout.py found 6 such parts in ermsha_opamp and 12 in ermsha_amp, of 9 to 16 um2 each, at the middle of the sink chunks (for example at (-88.25, 32.10) in ermsha_amp). DRC passed with zero errors.

## 2 Cause

Each sink bank held two chunks of ten fingers at L = 4 um, 44.1 um of Activ each, and the bank placed a tie only at its ends and between chunks. The middle of each chunk lay about 22 um from the nearest tie. The kit's KLayout deck flags for LU.b only an N+Activ shape that no part of the grown ties touches, so a chunk with a tie at either end passes however long it is.

## 3 Fix

The sinks are drawn in chunks of five fingers, 22 um of Activ each, placed A B B A in each of their four banks and swapped bank by bank, and the bank stands a tie between every two chunks. The layout script stops on a chunk too long to stand between two ties. No part of N+Activ now lies more than 18.3 um from a tie in any of the three drawn cells (`make latchup`). layout/latchup.py grows the ties as the kit's deck does and reports every part of N+Activ in PWell that they leave uncovered, and `make latchup` and the pytest suite run it on the three drawn cells.

The opamp is 7.7 um wider (196.0 um), and the core's wiring capacitance is 4707 fF against 4606 fF. Every row still passes, with the figures of the datasheet, Section 6.

The offset row reads 5.18 mV at 3 sigma against 5.66 mV before. The layout moves the offset by far less than that: the merged netlist of this layout, with its devices put back in the earlier order, gave 5.6639 mV against 5.6638 mV for the earlier netlist (`signoff sim signoff/ermsha.toml offset --corner tt -j 4 -D opamp_netlist=FILE` on each, outside CI). The mismatch draws follow the order of the devices in the netlist, and the redrawn sinks moved them in the order that Magic extracts, so the row now reads another set of 30 samples. Two such sets differ by about 10 % in their 3-sigma figure.
