* ============================================================================
* cm_drift.sp  output common mode over 32 samples, mid-scale input
* ============================================================================

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}

* reltol 1e-3 halves the run and moves the drift by less than 0.05 mV
* (doc/notes/sequencer-timestep-stops.md, section 6).
.option method=gear reltol=1e-3
.save v(outp) v(outn) v(hold) v(valid)
.tran 1n {(2.5 + 2*35)*tclk + 20n} 0 4n

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes about 1.5 times the time points.
* The deck keeps 7, the setting at which its tolerance and step were chosen.
set xtrtol=7
run
let outc = (v(outp) + v(outn)) / 2
let strobe = v(hold)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata common.dat outc strobe
.endc
.end
