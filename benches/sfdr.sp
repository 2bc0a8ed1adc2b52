* ============================================================================
* sfdr.sp  64-sample coherent SFDR and rail scan
* ============================================================================
* Full-scale input at 29/64 of fs. The first three samples are warm-up, the
* next 64 form the record. Every switch terminal is written for the scan,
* the phase lines and the next stage's hold and holdb among them. Each of
* these lines leaves a rail at the start of its edges, through its driver's
* gate-drain capacitance, by over 1 mV for 0.12 ns or less (phrb, whose edges
* are slower, for up to 0.33 ns). pha_late also dips below vss by up to
* 9.2 mV for up to 0.47 ns when pha rises, 4 ns before its own edge at tt,
* because release_n falls then and pha_late is the gate of its release pair.
* Over the top half of every such peak the record's own steps are 15 ps or
* less, and 28 ps or less on phrb, and rails.sp at 3.4 ps reads the same
* lines within 0.7 mV, so the scan needs no step limit.

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40 vpk=0.10 fin=1.1328125meg
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  sin({vcm} {vpk} {fin})
vinn   inn_src  0  sin({vcm} {-vpk} {fin})

* At reltol=1e-4 the held samples carried a solver error of tens of uV that
* set the largest spur near -94 dBc. At 1e-5 it falls to about 1 uV, and the
* step limit moves the figure by less than 1 dB between 0.5 and 2 ns
* (doc/notes/held-sample-tolerance-floor.md). The sfdr command runs tt,
* ss_cold and ff_cold at 1e-6, where the record at 1e-5 sits at the solver's
* floor, and ss_hot at this deck's 1e-5.
.option method=gear reltol=1e-5
.save v(outp) v(outn) v(hold) v(vdd) v(xdut.xtrp.mid) v(xdut.tp) v(xdut.xtrn.mid) v(xdut.tn) v(xdut.xamp.sp) v(xdut.xamp.sn) v(xdut.vx) v(farp) v(farn)
+ v(xdut.phr) v(xdut.phrb) v(xdut.pha) v(xdut.pha_late) v(holdb)
.tran 2n 26950n

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes 1.8 times the time points of 7.
* At 7 some hold falls of the tt record lay 0.14 ps off their place and at 4
* within 0.01 ps, so the deck sets 4 (doc/notes/sequencer-as-logic.md).
set xtrtol=4
run
let outd = v(outp) - v(outn)
let strobe = v(hold)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata samples.dat outd strobe
let vss = 0 * v(vdd)
wrdata rails.dat v(vdd) vss v(xdut.xtrp.mid) v(xdut.tp) v(xdut.xtrn.mid) v(xdut.tn) v(xdut.xamp.sp) v(xdut.xamp.sn) v(outp) v(outn) v(xdut.vx) v(farp) v(farn) v(xdut.phr) v(xdut.phrb) v(xdut.pha) v(xdut.pha_late) v(hold) v(holdb)
.endc
.end
