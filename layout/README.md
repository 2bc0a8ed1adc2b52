# ermsha drawn core

The drawn core ermsha_amp holds both opamps, the capacitor array of both sides and the switches at the summing nodes. It is drawn as two leaf cells, ermsha_opamp (placed twice, mirrored) and ermsha_amp_net, joined by abutment. layout/ermsha_layout.py places and wires the kit's PCells with gdstk, and layout/gen_devices.py writes each PCell once through the klayout module of $PYTHON_EXE. `make layout` writes build/gds/ermsha_opamp.gds, ermsha_amp_net.gds and ermsha_amp.gds, and `make layout-png` draws doc/img/layout.png from the assembly.

Sizes are read from spice/ermsha_opamp.sp and spice/ermsha_amp_net.sp by instance name on every run, so a resized netlist is followed without an edit. A device that no group places, or places only in part, stops the script with its name.

## 1 Cells

The three cells are listed below with the sizes that `make layout` prints.

| Cell | Size | Contents |
|---|---|---|
| ermsha_opamp | 196.0 x 271.9 um | one opamp with its Cc and the vcn decoupling |
| ermsha_amp_net | 186.5 x 175.0 um | 16 capacitor units, 20 dummy units, Sr, Sa and the dummy switch of both sides |
| ermsha_amp | 578.5 x 273.9 um | the network between the two opamps |

## 2 Devices

Each MOS device is drawn as one or more multi-finger PCells (chunks), and Magic extracts one transistor per finger. `make extract` merges the parallel fingers of each device into one instance with m (ermsha/merge.py), and the sign-off simulates that netlist, which signoff compares with the schematic before it is used. The schematic's finger width is kept for every device whose current is set by a mirror, because the kit's models depend on the finger's width. In an ngspice operating point of the kit's models at tt and 27 C, an NMOS of 24 um at L = 4 um carries 53 % more current per um than one of 2.4 um (Vgs 0.43 V, Vds 0.3 V), and the current per um of a PMOS finger at L = 0.8 um falls steeply above about 15 um (by 30 % at 20 um and by 98 % at 44 um, Vsg 0.45 V, Vsd 0.3 V). A sink drawn with wider fingers than its reference would therefore not copy the schematic's current.

The devices below are drawn with fewer, wider fingers than the schematic has. Their currents are set by the rest of the circuit, so the wider fingers only move a gate-source voltage.

| Device | Schematic | Drawn |
|---|---|---|
| xmncd, xmncx | 24 fingers of 37.5 um | 12 fingers of 75 um |
| xmpld, xmplx | 11 fingers of 8 um | 8 fingers of 11 um |
| xmpcd, xmpcx | 16 fingers of 8.25 um | 12 fingers of 11 um |

## 3 Wiring

A bank is a row of chunks on one substrate or well. Each net of a bank is a horizontal Metal2 band, the sources and drains below the devices and the gates above (poly bar, contacts and a Metal1 tab up to the band). Vertical Metal3 risers, one per net, stand in a column beside the banks and take the bands with Via2. Metal4 carries the pins to the cell's edge. Taps stand at both ends of each bank and between chunks, at most 37.3 um apart, so that every part of a device lies within 20 um of one (LU.a, LU.b). A chunk too long to stand between two taps stops the script with its device's name. The kit's KLayout deck flags for LU.b only an N+Activ shape that no grown tie reaches at all, so `make latchup` runs layout/latchup.py, which grows the ties as the deck does and reports every part of N+Activ in PWell that they do not cover, on the three cells. The pytest suite runs it too.

## 4 ermsha_opamp

From the bottom up, the banks hold the NMOS bias devices and the output sink, the folding sinks over four banks (A B B A in chunks of five fingers, swapped bank by bank), the NMOS cascodes (A B B A A B B A), the input pair, the tail in two halves around the PMOS bias devices, the mirror load and the PMOS cascodes (each pair A B B A A B B A), the output source, and on top the 2000 um2 NMOS gate that decouples vcn, in three chunks with taps between them.

The input pair is placed A B B A A B B A in its own well, which is tied to the tail, with a dummy finger at each end whose terminals are all on the tail. A ring of well ties encloses the pair and its bands, and a ring of substrate ties, tied to vss, encloses the well. Cc stands at the left. The pins inm, inp, out and vss leave on Metal4 at the right edge, and ib and vdd are labelled on their risers.

## 5 ermsha_amp_net

The array has 6 x 6 unit capacitors. The 16 units of both sides fill the 4 x 4 core, and a ring of 20 dummy units surrounds it. Both plates of every dummy are tied to vss, and the dummy ring is tied to the substrate ring at two corners. A ring of substrate ties encloses the array.

Cs of each side is placed in common centroid, with both centroids at the array's centre. Cf and Cx of side n are the mirror images of those of side p about the array's vertical axis. The unit is not halved. The core is shown below, top row first (S = Cs, F = Cf, X = Cx, with p and n the side).

    Sn Sp Sn Sp
    Fn Fp Fn Fp
    Fp Xp Xn Fn
    Sp Sn Sp Sn

Every unit is wired alike. Its top plate (the summing node) meets one of the two TopMetal2 lines that cross every unit of its row (sp and sn) with two TopVia2. Its bottom plate goes down as a Metal5 tab over the four Metal4 buses of the gap below (outp, tp, tn, outn) and meets one of them with two Via4.

Sr, Sa and the dummy switch of side p stand at the left edge, beside opamp p's input, with the risers of sp, vx, outp, tp, phr, phrb and vss. Side n is their mirror image at the right edge. The sp riser has an empty slot on each side, which keeps it 1.2 um from its neighbours. vx, phr and phrb cross under the array in Metal2.

The gain is Cs/(Cf - Cx), so coupling from a summing node to its own top plate adds to Cs, and coupling to its own and to the other output adds to Cf and Cx. Without correction the array's wiring adds 3.6 fF to Cf - Cx but only 5.6 fF to Cs, where a gain of 2 needs twice as much. A Metal3 run of tp, 15 um long, beside the sp riser in one of its empty slots adds the missing 1.6 fF to Cs, and side n has the mirror image.

## 6 ermsha_amp

Opamp p stands at the left of the network and opamp n, mirrored, at its right. The pins of each opamp (inm, inp, out and vss on Metal4) abut the network's pins (sp or sn, vx, outp or outn, and vss), so the leaves hold the wiring. The assembly adds only the vdd line over the top that joins the two opamps.

## 7 Results

Every figure below is from the present layout. The figures of ermsha_amp come from `signoff run signoff/ermsha_amp.toml --only drc,lvs,pex`, and the couplings are read from the netlist that it extracts. DRC and LVS of the two leaves come from `signoff run --only drc,lvs` on a configuration that lists them with their layouts, as signoff/ermsha.toml does. The transistor counts are the fingers that `make extract` merges, as it prints them, and the LU.b parts are from `make latchup`.

| Figure | Value |
|---|---|
| DRC, ermsha_opamp, ermsha_amp_net and ermsha_amp | zero errors |
| Parts of N+Activ beyond 20 um of a substrate tie (`make latchup`), each cell | 0 |
| Farthest part of N+Activ from a substrate tie (`make latchup`), ermsha_opamp and ermsha_amp, ermsha_amp_net | 18.3 and 3.6 um |
| LVS, ermsha_opamp, ermsha_amp_net and ermsha_amp | match |
| ermsha_amp.area_um2 | 157501 |
| ermsha_amp.wiring_fF | 4707 |
| Extracted MOS, ermsha_opamp | 284 |
| Extracted MOS, ermsha_amp_net | 6 |
| Extracted MOS, ermsha_amp | 574 |
| Coupling sp to tp, tn, outp and outn | 8.50, 1.35, 5.93 and 2.26 fF |
| Coupling sn to tn, tp, outn and outp | 8.39, 1.32, 5.76 and 2.33 fF |

The simulated figures are from the runs named in the table below.

| Figure | Value | Run |
|---|---|---|
| function.gain | 1.99878 | `signoff sim signoff/ermsha_amp.toml function --corner tt -j 1` |
| CPU time of that run | 117 s with a transistor per finger, 34 s with the fingers merged | the same run, user and system time, and the same with `-D core_netlist=` for a transistor per finger |
| settle.error_mv | 0.042 mV | `signoff sim signoff/ermsha_amp.toml settle --corner ss_hot -j 1` |
