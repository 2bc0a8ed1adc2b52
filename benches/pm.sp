* ============================================================================
* pm.sp  phase margins in amplify and reset
* ============================================================================
* Both loops are broken at the opamp outputs at once. Each loop is read by a
* voltage run through the series sources and a current run into the network
* side, combined by Middlebrook's double-injection formula, so the figure
* does not depend on the impedances on either side of the break
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(opamp)/v(out),
*   Ti = i(into the opamp side) / i(into the network side).
* The break is at the outputs, not the gates, because at a gate the reset
* common mode leaves a positive loop closed through Sa and vx, the opamps'
* other input, so the opened circuit is itself unstable. The difference is
* driven with opposite injections, the common mode with equal ones, and the
* worse margin of the two is the figure of each phase.

.param track=0 injp=1 injn=1 curp=0 curn=0 vcm=0.40 acin=0
.include ac_harness.inc
.option reltol=1e-4

* Current injection into the network side of each break
iinjp  0  outp  dc 0  ac {curp}
iinjn  0  outn  dc 0  ac {curn}

.control
* amplify
op
let outp_op = v(outp)
let outn_op = v(outn)
print outp_op outn_op
if (outp_op < 0.43) | (outp_op > 0.88) | (outn_op < 0.43) | (outn_op > 0.88)
  echo "error: amplify output operating point outside 0.43 to 0.88 V"
end

* amplify, common mode
ac dec 40 100k 10g
set vrun = $curplot
let tv = -(v(opamp_p) + v(opamp_n)) / (v(outp) + v(outn))
alterparam injp=0
alterparam injn=0
alterparam curp=1
alterparam curn=1
reset
ac dec 40 100k 10g
let ti = (i(vinjp) + i(vinjn)) / (2 - i(vinjp) - i(vinjn))
let loop = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_cm_ugf when mag=0 fall=1
meas ac amplify_cm_phase find phase at=amplify_cm_ugf
meas ac amplify_cm_low find phase at=100k
let margin = 180 + amplify_cm_phase - 360 * floor((amplify_cm_low + 180) / 360)
set amplify_cm = "$&margin"

* amplify, difference
alterparam curn=-1
reset
ac dec 40 100k 10g
let ti = (i(vinjp) - i(vinjn)) / (2 - i(vinjp) + i(vinjn))
set irun = $curplot
alterparam injp=1
alterparam injn=-1
alterparam curp=0
alterparam curn=0
reset
ac dec 40 100k 10g
let tv = -(v(opamp_p) - v(opamp_n)) / (v(outp) - v(outn))
let loop = (tv * {$irun}.ti - 1) / (tv + {$irun}.ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_dm_ugf when mag=0 fall=1
meas ac amplify_dm_phase find phase at=amplify_dm_ugf
meas ac amplify_dm_low find phase at=100k
let margin = 180 + amplify_dm_phase - 360 * floor((amplify_dm_low + 180) / 360)
set amplify_dm = "$&margin"

* reset
alterparam track=1
reset
op
let reset_outp_op = v(outp)
let betar = (v(sp) - v(vx)) / (v(outp) - v(vx))
print reset_outp_op betar

* reset, difference
ac dec 40 100k 10g
set vrun = $curplot
let tv = -(v(opamp_p) - v(opamp_n)) / (v(outp) - v(outn))
alterparam injp=0
alterparam injn=0
alterparam curp=1
alterparam curn=-1
reset
ac dec 40 100k 10g
let ti = (i(vinjp) - i(vinjn)) / (2 - i(vinjp) + i(vinjn))
let loop = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac reset_dm_ugf when mag=0 fall=1
meas ac reset_dm_phase find phase at=reset_dm_ugf
meas ac reset_dm_low find phase at=100k
let margin = 180 + reset_dm_phase - 360 * floor((reset_dm_low + 180) / 360)
set reset_dm = "$&margin"

* reset, common mode
alterparam curn=1
reset
ac dec 40 100k 10g
let ti = (i(vinjp) + i(vinjn)) / (2 - i(vinjp) - i(vinjn))
set irun = $curplot
alterparam injp=1
alterparam injn=1
alterparam curp=0
alterparam curn=0
reset
ac dec 40 100k 10g
let tv = -(v(opamp_p) + v(opamp_n)) / (v(outp) + v(outn))
let loop = (tv * {$irun}.ti - 1) / (tv + {$irun}.ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac reset_cm_ugf when mag=0 fall=1
meas ac reset_cm_phase find phase at=reset_cm_ugf
meas ac reset_cm_low find phase at=100k
let margin = 180 + reset_cm_phase - 360 * floor((reset_cm_low + 180) / 360)
set reset_cm = "$&margin"

* worse of the two loops
let amplify_cm_deg = $amplify_cm
let amplify_dm_deg = $amplify_dm
let reset_cm_deg = $reset_cm
let reset_dm_deg = $reset_dm
let amplify_deg = (amplify_cm_deg + amplify_dm_deg - abs(amplify_cm_deg - amplify_dm_deg)) / 2
let reset_deg = (reset_cm_deg + reset_dm_deg - abs(reset_cm_deg - reset_dm_deg)) / 2
print amplify_cm_deg amplify_dm_deg reset_cm_deg reset_dm_deg
print amplify_deg reset_deg
.endc
.end
