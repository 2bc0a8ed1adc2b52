* ============================================================================
* startup.sp  first valid sample after a 10 us supply ramp
* ============================================================================
* Reset is released 50 ns after the ramp ends. The first sample taken with
* valid high is compared with the tenth, at a half-scale input.

.param tramp=10u trst={tramp+50n} tclk=200n
.param vcm=0.40 vd=0.10
.include harness.inc
.include ../build/seq/ermsha_seq_logic.sp

vinp   inp_src  0  {vcm+vd/2}
vinn   inn_src  0  {vcm-vd/2}

* reltol 1e-3 halves the run and moves the first-sample error by less than
* 0.1 mV (doc/notes/sequencer-timestep-stops.md, section 6).
.option method=gear reltol=1e-3
.save v(outp) v(outn) v(hold) v(valid)
.tran 1n 16.5u 0 4n

.control
* The logic form of the sequencer makes ngspice lower trtol from its default
* of 7 to 1 for the whole circuit, which takes about 1.5 times the time points.
* The deck keeps 7, the setting at which its tolerance and step were chosen.
set xtrtol=7
run
let outd = v(outp) - v(outn)
meas tran valid_at when v(valid)=0.6 rise=1
meas tran first find outd when v(hold)=0.6 fall=1 td=$&valid_at
meas tran tenth find outd when v(hold)=0.6 fall=10 td=$&valid_at
let first_valid_error_mv = abs(first - tenth) * 1000
print valid_at first tenth first_valid_error_mv

* A dead output gives equal samples too, so the tenth must hold 0.2 V (2 vd)
if abs(tenth - 0.2) > 0.01
  echo "error: tenth held sample $&tenth V, not twice the input"
end
.endc
.end
