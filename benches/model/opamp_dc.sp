* ============================================================================
* opamp_dc.sp  opamp DC transfer over the output swing
* ============================================================================
* The command of the model bench puts the corner's header and the cell
* netlists ahead of this deck. The input difference u = vx - inm is set by a
* source, so it is exact to the solver's precision on the output.

vsup   vdd    0      {vdd}
iib    ibias  0      10u
xbias  ibias  ibp  ibn  vx  vdd  0  ermsha_bias

* Opamp under test, inverting input u below vx
xop    inm    vx     out    ibp  vdd  0  ermsha_opamp
vu     vx     inm    dc 0
cload  out    0      2p

* Second opamp loads the bias as in the circuit, held at mid-scale
xop2   inm2   vx     out2   ibn  vdd  0  ermsha_opamp
eshift dc2    0      out2   shift2  1
vshift shift2 0      0.40
lfb    dc2    inm2   1G
cfb    inm2   0      1

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* Offset at mid-scale, from the closed loop of the second opamp
op
let offset = v(vx) - v(inm2)
let vx_op = v(vx)
echo "opamp_vx = $&vx_op"
echo "opamp_offset = $&offset"

* Open-loop sweep around it, 0.5 uV steps
let start = offset - 160e-6
let stop = offset + 160e-6
dc vu $&start $&stop 0.5e-6
let u = v(vx) - v(inm)
let vo = v(out)
wrdata opamp_dc.dat u vo
.endc
.end
