* ============================================================================
* function.sp  differential gain over five input levels
* ============================================================================
* Levels change just after hold falls, one sample each, from the fourth amplify
* phase after reset. The held difference is read at each falling hold edge.

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

* Levels of the difference: -0.2 -0.1 0 0.1 0.2 V, each settled in track
vinp   inp_src  0  pwl(0 {vcm}
+ 1310n {vcm} 1320n {vcm-0.10}
+ 1710n {vcm-0.10} 1720n {vcm-0.05}
+ 2110n {vcm-0.05} 2120n {vcm}
+ 2510n {vcm} 2520n {vcm+0.05}
+ 2910n {vcm+0.05} 2920n {vcm+0.10})
vinn   inn_src  0  pwl(0 {vcm}
+ 1310n {vcm} 1320n {vcm+0.10}
+ 1710n {vcm+0.10} 1720n {vcm+0.05}
+ 2110n {vcm+0.05} 2120n {vcm}
+ 2510n {vcm} 2520n {vcm-0.05}
+ 2910n {vcm-0.05} 2920n {vcm-0.10})

.option method=gear reltol=1e-4
.save v(inp_src) v(inn_src) v(outp) v(outn) v(hold) v(xdut.tp)
.tran 1n 3350n

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes about 1.5 times the time points.
* The deck keeps 7, the setting at which its tolerance and step were chosen.
set xtrtol=7
run
let vin = v(inp_src) - v(inn_src)
let outd = v(outp) - v(outn)
let strobe = v(hold)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata gain.dat vin outd strobe

* Top-plate leakage in amplify, from the samples at inp_src = 0.3 and 0.5 V
meas tran top_low find v(xdut.tp) when v(hold)=0.6 fall=4
meas tran top_high find v(xdut.tp) when v(hold)=0.6 fall=8
meas tran source_low find v(inp_src) when v(hold)=0.6 fall=4
meas tran source_high find v(inp_src) when v(hold)=0.6 fall=8
let leakage_pct = 100 * (top_high - top_low) / (source_high - source_low)
print leakage_pct
.endc
.end
