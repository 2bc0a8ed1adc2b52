* ============================================================================
* pm.sp  phase margins in amplify and reset
* ============================================================================
* Both loops are broken at the opamp gates at once. The difference is
* driven with opposite injections, the common mode with equal ones, and
* the worse margin of the two is the figure of each phase.

.param track=0 injp=1 injn=1 vcm=0.40
.include ac_harness.inc
.option reltol=1e-4

.control
* amplify, common mode then difference
op
let outp_op = v(outp)
let outn_op = v(outn)
print outp_op outn_op
if (outp_op < 0.43) | (outp_op > 0.88) | (outn_op < 0.43) | (outn_op > 0.88)
  echo "error: amplify output operating point outside 0.43 to 0.88 V"
end
ac dec 40 100k 10g
let loop = -(v(sp) + v(sn)) / (v(gp) + v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_cm_ugf when mag=0 fall=1
meas ac amplify_cm_phase find phase at=amplify_cm_ugf
let amplify_cm_deg = 180 + amplify_cm_phase
meas ac amplify_cm_dc find mag at=100k

alterparam injn=-1
reset
ac dec 40 100k 10g
let loop = -(v(sp) - v(sn)) / (v(gp) - v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac amplify_dm_ugf when mag=0 fall=1
meas ac amplify_dm_phase find phase at=amplify_dm_ugf
let amplify_dm_deg = 180 + amplify_dm_phase
meas ac amplify_dm_dc find mag at=100k

* reset, difference then common mode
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
let reset_dm_deg = 180 + reset_dm_phase
meas ac reset_dm_dc find mag at=100k

alterparam injn=1
reset
ac dec 40 100k 10g
let loop = -(v(sp) + v(sn)) / (v(gp) + v(gn))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac reset_cm_ugf when mag=0 fall=1
meas ac reset_cm_phase find phase at=reset_cm_ugf
let reset_cm_deg = 180 + reset_cm_phase

let amplify_deg = (amplify_cm_deg + amplify_dm_deg - abs(amplify_cm_deg - amplify_dm_deg)) / 2
let reset_deg = (reset_cm_deg + reset_dm_deg - abs(reset_cm_deg - reset_dm_deg)) / 2
print amplify_cm_deg amplify_dm_deg reset_cm_deg reset_dm_deg
print amplify_deg reset_deg
.endc
.end
