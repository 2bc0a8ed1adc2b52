* ============================================================================
* pm.sp  phase margins in amplify and reset
* ============================================================================
* Both loops are broken at the opamp gates at once. The difference is
* driven with opposite injections, the common mode with equal ones, and
* the worse margin of the two is the figure of each phase. The return is
* taken as vx - s, because in reset the summing nodes also move vx, which
* is the other input of each opamp.

.param track=0 injp=1 injn=1 vcm=0.40 acin=0
.include ac_harness.inc
.option reltol=1e-4

.control
* amplify
op
let outp_op = v(outp)
let outn_op = v(outn)
print outp_op outn_op
if (outp_op < 0.43) | (outp_op > 0.88) | (outn_op < 0.43) | (outn_op > 0.88)
  echo "error: amplify output operating point outside 0.43 to 0.88 V"
end

* common mode
ac dec 40 100k 10g
let loop = -(2*v(vx) - v(sp) - v(sn)) / (2*v(vx) - v(gp) - v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_cm_ugf when mag=0 fall=1
meas ac amplify_cm_phase find phase at=amplify_cm_ugf
meas ac amplify_cm_low find phase at=100k
let margin = 180 + amplify_cm_phase - 360 * floor((amplify_cm_low + 180) / 360)
set amplify_cm = "$&margin"

* difference
alterparam injn=-1
reset
ac dec 40 100k 10g
let loop = -(v(sp) - v(sn)) / (v(gp) - v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_dm_ugf when mag=0 fall=1
meas ac amplify_dm_phase find phase at=amplify_dm_ugf
meas ac amplify_dm_low find phase at=100k
let margin = 180 + amplify_dm_phase - 360 * floor((amplify_dm_low + 180) / 360)
set amplify_dm = "$&margin"

* reset, difference
alterparam track=1
reset
op
let reset_outp_op = v(outp)
let betar = (v(sp) - v(vx)) / (v(outp) - v(vx))
print reset_outp_op betar
ac dec 40 100k 10g
let loop = -(v(sp) - v(sn)) / (v(gp) - v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac reset_dm_ugf when mag=0 fall=1
meas ac reset_dm_phase find phase at=reset_dm_ugf
meas ac reset_dm_low find phase at=100k
let margin = 180 + reset_dm_phase - 360 * floor((reset_dm_low + 180) / 360)
set reset_dm = "$&margin"

* reset, common mode
alterparam injn=1
reset
ac dec 40 100k 10g
let loop = -(2*v(vx) - v(sp) - v(sn)) / (2*v(vx) - v(gp) - v(gn))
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
