* ============================================================================
* opamp_cl.sp  opamp closed-loop settling and reset-loop margin
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume. The
* other corners rewrite the corner lines (vdd, temp and the three sections).

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include ../../../spice/ermsha_opamp.sp

* Supply, reference and vx
vsup   vdd  0  {vdd}
vvx    vx   0  0.26
iiba   vdd  iba  10u
iibr   vdd  ibr  10u

* ----------------------------------------------------------------------------
* Amplify: capacitive feedback, beta = 0.9 / 3.75 = 0.24, gain -2
* ----------------------------------------------------------------------------
* The difference-mode half circuit: Cf - Cx = 0.9 pF from the output,
* Cs = 1.8 pF from the top plate, the rest of the 3.75 pF node to ground.
* The 1 GH path with a 0.30 V shift puts the output at 0.56 V before the
* step and is open during it.
xamp   sa   vx   outa  iba  vdd  0  ermsha_opamp
vtop   top  0    pwl(0 0.3 100n 0.3 100.5n 0.2)
csa    top  sa   1.8p
cfa    sa   outa 0.9p
cpa    sa   0    1.05p
cla    outa 0    1.0p
eshfa  dca  0    outa  shfa  1
vshfa  shfa 0    0.30
lfa    dca  sa   1G

* ----------------------------------------------------------------------------
* Reset: Sr 4 kohm and Sa 3.3 kohm, betar = 0.45, loop broken at inm
* ----------------------------------------------------------------------------
* Cs, Cx and Cp see low impedances in reset and are tied to ground. The
* summing node reaches the opamp gate through 1 GH, the test signal
* through 1 F.
xrst   gr   vx   outr  ibr  vdd  0  ermsha_opamp
rsr    outr sr   4k
rsa    sr   vx   3.3k
cfr    sr   outr 1.35p
csr    sr   0    2.4p
clr    outr 0    1.0p
lbr    sr   gr   1G
cbr    gr   inj  1
vinj   inj  0    dc 0  ac 1

.option method=gear reltol=1e-4

.control
let bad = -1e9
set failures = 0

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
op
let out_amplify = v(outa)
let out_reset = v(outr)
let betar = (v(sr) - v(vx)) / (v(outr) - v(vx))
echo "amplify output before the step $&out_amplify V, reset output $&out_reset V, betar $&betar"
if (out_amplify < 0.43) | (out_amplify > 0.88)
  echo "error: amplify output operating point outside 0.43 to 0.88 V"
  set failures = 1
end

* ----------------------------------------------------------------------------
* Reset-loop gain
* ----------------------------------------------------------------------------
ac dec 40 1k 10g
let loop = -v(sr) / v(gr)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let reset_ugf = bad
let reset_phase = bad
meas ac reset_dc find mag at=1k
meas ac reset_ugf when mag=0 fall=1
meas ac reset_phase find phase at=reset_ugf
if reset_ugf = bad
  echo "error: reset loop has no crossover"
  set failures = 1
end
let reset_pm = 180 + reset_phase
let reset_ugf_mhz = reset_ugf / 1e6
echo "reset loop: dc $&reset_dc dB, crossover $&reset_ugf_mhz MHz, pm $&reset_pm deg"

* ----------------------------------------------------------------------------
* Settling of a 0.2 V output step
* ----------------------------------------------------------------------------
tran 0.05n 600n
meas tran out_start find v(outa) at=99n
meas tran out_final avg v(outa) from=560n to=600n
let step = out_final - out_start
let upper = out_final + 0.4m
let lower = out_final - 0.4m
let t_upper = 100n
let t_lower = 100n
meas tran t_upper when v(outa)=upper cross=last
meas tran t_lower when v(outa)=lower cross=last
let t_settle = t_upper
if t_lower > t_upper
  let t_settle = t_lower
end
let settle_ns = (t_settle - 100n) * 1e9
meas tran out_peak max v(outa) from=100n to=600n
let overshoot_mv = (out_peak - out_final) * 1000
echo "step $&step V, settling to 0.4 mV in $&settle_ns ns, overshoot $&overshoot_mv mV"
if settle_ns > 450
  echo "error: no settling inside the window"
  set failures = 1
end

if $failures > 0
  echo "error: the run has failures"
end
.endc
.end
