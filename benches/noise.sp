* ============================================================================
* noise.sp  input-referred noise, track and amplify estimate
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from two
* .noise runs. Track: the charge frozen on each summing node when phr
* falls, referred to the input by Cs, so that the switches' kT/C on the
* whole node (Cs + Cf + Cx + Cp) is counted. Amplify: the differential
* output noise held by the next stage, over the gain of two.

.param track=1 injp=0 injn=0 vcm=0.40 acin=1
.param cu=0.6p cp=0.15p
.include ac_harness.inc
.option reltol=1e-4

* Sampled charge over Cs, each side
bqp    qp  0  v = (1 + (4*cu + cp)/(4*cu))*v(sp) - v(tp) - 0.75*v(outp) - 0.25*v(outn)
bqn    qn  0  v = (1 + (4*cu + cp)/(4*cu))*v(sn) - v(tn) - 0.75*v(outn) - 0.25*v(outp)
btemp  tc  0  v = temper

.control
* track
op
let kelvin = 273.15 + v(tc)
set kelvin = "$&kelvin"
noise v(qp,qn) vinp dec 20 1k 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_track.dat onoise_spectrum
setplot noise2
let track = onoise_total * 1e6
set track = "$&track"

* amplify
alterparam track=0
reset
op
let outp_op = v(outp)
let outn_op = v(outn)
print outp_op outn_op
if (outp_op < 0.43) | (outp_op > 0.88) | (outn_op < 0.43) | (outn_op > 0.88)
  echo "error: amplify output operating point outside 0.43 to 0.88 V"
end
noise v(outp,outn) vinp dec 20 1k 10g
setplot noise3
wrdata noise_amplify.dat onoise_spectrum
setplot noise4
let amplify = onoise_total * 1e6 / 2
set amplify = "$&amplify"

* Terms, and kT/C of the whole summing node with nominal capacitors
let track_uv = $track
let amplify_uv = $amplify
let ktc_node_uv = sqrt(2 * 1.380649e-23 * $kelvin * (8*0.6e-12 + 0.15e-12)) / 2.4e-12 * 1e6
let noise_uvrms = sqrt(track_uv^2 + amplify_uv^2)
let node_ktc_ratio = track_uv / ktc_node_uv
print track_uv amplify_uv ktc_node_uv node_ktc_ratio noise_uvrms
.endc
.end
