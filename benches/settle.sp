* ============================================================================
* settle.sp  held-output error after a full-scale step
* ============================================================================
* Samples 4 and 5 take the negative and positive full-scale inputs. The
* same sequence is run again with tclk 20 times longer, which is the
* reference for both track and amplify settling.

.param tramp=100n trst={1.25*tclk} tclk=200n
.param vcm=0.40 vpk=0.10
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  pwl(0 {vcm} {6.55*tclk} {vcm} {6.55*tclk+2n} {vcm-vpk} {8.55*tclk} {vcm-vpk} {8.55*tclk+2n} {vcm+vpk})
vinn   inn_src  0  pwl(0 {vcm} {6.55*tclk} {vcm} {6.55*tclk+2n} {vcm+vpk} {8.55*tclk} {vcm+vpk} {8.55*tclk+2n} {vcm-vpk})

* At reltol=1e-5 the error of the fast run is the same within 2 uV at step
* limits of 0.2, 1 and 2 ns. The slow reference has settled long before each
* edge and takes 40 ns.
.param tlimit=2n
.option method=gear reltol=1e-5
.save v(outp) v(outn) v(hold)
.tran {tclk/1000} {10.6*tclk} 0 {tlimit}

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes about 1.5 times the time points.
* The deck keeps 7, the setting at which its tolerance and step were chosen.
set xtrtol=7
run
let outd = v(outp) - v(outn)
meas tran fast_neg find outd when v(hold)=0.6 fall=4
meas tran fast_pos find outd when v(hold)=0.6 fall=5
set fast_neg = "$&fast_neg"
set fast_pos = "$&fast_pos"

alterparam tclk=4u
alterparam tlimit=40n
reset
run
let outd = v(outp) - v(outn)
meas tran slow_neg find outd when v(hold)=0.6 fall=4
meas tran slow_pos find outd when v(hold)=0.6 fall=5

let error_neg = abs($fast_neg - slow_neg) * 1000
let error_pos = abs($fast_pos - slow_pos) * 1000
let error_mv = (error_neg + error_pos + abs(error_neg - error_pos)) / 2
print error_neg error_pos error_mv
.endc
.end
