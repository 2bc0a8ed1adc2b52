* ============================================================================
* rails.sp  switch terminals against the rails at fine steps
* ============================================================================
* Full-scale input steps as in settle.sp. Each phase line, hold and holdb
* among them, leaves a rail for tens of picoseconds at the start of its
* edges, which the solver's own steps can pass over, so every clock edge gets
* a window of forced time points.

.param tramp=100n trst={1.25*tclk} tclk=200n
.param vcm=0.40 vpk=0.10
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  pwl(0 {vcm} {6.55*tclk} {vcm} {6.55*tclk+2n} {vcm-vpk} {8.55*tclk} {vcm-vpk} {8.55*tclk+2n} {vcm+vpk})
vinn   inn_src  0  pwl(0 {vcm} {6.55*tclk} {vcm} {6.55*tclk+2n} {vcm+vpk} {8.55*tclk} {vcm+vpk} {8.55*tclk+2n} {vcm-vpk})

* Forced time points
* A zero-volt pulse train sets a breakpoint every tbk, and ngspice starts
* again from a tenth of the gap after each one, so the steps in a window stay
* near half of tbk or below. Each window runs from the clock's mid-level, at
* which the sequencer switches, to 12 ns later. The bench counts every
* sample of a phase line, hold or holdb beyond a rail by over 1 mV whose step
* exceeds tbk.
.param tbk=6.25p nbk=480
vbk1   bk1  0  pulse(0 0 {1.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk2   bk2  0  pulse(0 0 {2.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk3   bk3  0  pulse(0 0 {3.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk4   bk4  0  pulse(0 0 {4.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk5   bk5  0  pulse(0 0 {5.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk6   bk6  0  pulse(0 0 {6.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk7   bk7  0  pulse(0 0 {7.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk8   bk8  0  pulse(0 0 {8.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})
vbk9   bk9  0  pulse(0 0 {9.5*tclk+0.25n} {tbk} {tbk} {tbk} {4*tbk} {nbk})

.option method=gear reltol=1e-5
.save v(vdd) v(xdut.xtrp.mid) v(xdut.tp) v(xdut.xtrn.mid) v(xdut.tn) v(xdut.xamp.sp) v(xdut.xamp.sn) v(outp) v(outn) v(xdut.vx) v(farp) v(farn)
+ v(xdut.phr) v(xdut.phrb) v(xdut.pha) v(xdut.pha_late) v(hold) v(holdb)
.tran 0.1n {10.2*tclk} 0 2n

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vss = 0 * v(vdd)
wrdata rails.dat v(vdd) vss v(xdut.xtrp.mid) v(xdut.tp) v(xdut.xtrn.mid) v(xdut.tn) v(xdut.xamp.sp) v(xdut.xamp.sn) v(outp) v(outn) v(xdut.vx) v(farp) v(farn) v(xdut.phr) v(xdut.phrb) v(xdut.pha) v(xdut.pha_late) v(hold) v(holdb)
.endc
.end
