* ============================================================================
* offset.sp  differential output offset, one mismatch sample
* ============================================================================
* Zero differential input at the common mode. The held difference of the
* fifth sample is the offset, signed.

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(hold)
.tran 2n {(2.5 + 2*4)*tclk + 20n}

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes about 1.5 times the time points.
* The deck keeps 7, the setting at which its tolerance and step were chosen.
set xtrtol=7
run
let outd = v(outp) - v(outn)
meas tran held find outd when v(hold)=0.6 fall=5
let offset_mv = held * 1000
print offset_mv
.endc
.end
