* ============================================================================
* opamp_ol.sp  opamp open-loop gain, phase margin, noise, offset
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume. The
* other corners rewrite the corner lines (vdd, temp and the three sections).
* For the offset, the mos section is set to its _mismatch variant and
* samples to 30; the gain and noise figures are then of the first draw.

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param samples=0
.csparam samples={samples}

.include ../../../spice/ermsha_opamp.sp

* Device under test
xdut   inm  inp  out  ib  vdd  0  ermsha_opamp

* Supply and reference
vsup   vdd  0   {vdd}
iib    vdd  ib  10u

* Input at the common mode of vx
vinp   inp  0   dc 0.26  ac 1

* DC feedback through 1 GH, open above a few uHz. The shift sets the
* output operating point while both inputs stay at 0.26 V.
eshift dcs    0      out  shift  1
vshift shift  0      0.40
lfb    dcs    inm    1G
cfb    inm    0      1

* Next stage 1.0 pF and feedback network 1 pF
cload  out  0  2p

.option reltol=1e-4

.control
let bad = -1e9
set failures = 0

* ----------------------------------------------------------------------------
* Gain and phase at three output levels
* ----------------------------------------------------------------------------
foreach target 0.43 0.66 0.88
  let shift = $target - 0.26
  alter vshift dc = $&shift
  op
  let out_op = v(out)
  let supply_ua = -i(vsup) * 1e6
  if (out_op < 0.425) | (out_op > 0.885)
    echo "error: output operating point $&out_op V outside 0.43 to 0.88 V"
    set failures = 1
  end
  echo "out $target V: op $&out_op V, supply $&supply_ua uA"

  ac dec 20 1 10g
  let mag = db(v(out))
  let phase = 180 / pi * cph(v(out))
  foreach name dc_gain ugf phase_1 f_48 phase_48 f_24 phase_24 f_180 mag_180
    let $name = bad
  end
  meas ac dc_gain  find mag    at=10
  meas ac ugf      when mag=0  fall=1
  meas ac phase_1  find phase  at=ugf
  meas ac f_48     when mag=6.3752  fall=1
  meas ac phase_48 find phase  at=f_48
  meas ac f_24     when mag=12.3958 fall=1
  meas ac phase_24 find phase  at=f_24
  meas ac f_180    when phase=-180 fall=1
  meas ac mag_180  find mag    at=f_180
  if (ugf = bad) | (f_48 = bad) | (f_24 = bad) | (f_180 = bad)
    echo "error: a measurement failed at $target V"
    set failures = 1
  end

  let pm_1 = 180 + phase_1
  let pm_48 = 180 + phase_48
  let pm_24 = 180 + phase_24
  let gain_margin_48 = 6.3752 - mag_180
  let ugf_mhz = ugf / 1e6
  let f_48_mhz = f_48 / 1e6
  let f_24_mhz = f_24 / 1e6
  echo "  dc gain $&dc_gain dB, ugf $&ugf_mhz MHz, pm unity $&pm_1 deg"
  echo "  beta 0.48: $&f_48_mhz MHz, pm $&pm_48 deg, gain margin $&gain_margin_48 dB"
  echo "  beta 0.24: $&f_24_mhz MHz, pm $&pm_24 deg"
end

* ----------------------------------------------------------------------------
* Input-referred noise at mid-scale
* ----------------------------------------------------------------------------
alter vshift dc = 0.40
op
noise v(out) vinp dec 10 1k 100meg 1
setplot previous
let k = 30
let f_noise = frequency[k]
let total = onoise_spectrum[k]
let gain = onoise_spectrum[k] / inoise_spectrum[k]

* Flicker of the signal path removed to give the white floor
let flicker = onoise_n.xdut.xmpim.nsg13_lv_pmos_flicker[k]^2 + onoise_n.xdut.xmpip.nsg13_lv_pmos_flicker[k]^2
let flicker = flicker + onoise_n.xdut.xmnsd.nsg13_lv_nmos_flicker[k]^2 + onoise_n.xdut.xmnsx.nsg13_lv_nmos_flicker[k]^2
let flicker = flicker + onoise_n.xdut.xmpld.nsg13_lv_pmos_flicker[k]^2 + onoise_n.xdut.xmplx.nsg13_lv_pmos_flicker[k]^2
let flicker = flicker + onoise_n.xdut.xmncd.nsg13_lv_nmos_flicker[k]^2 + onoise_n.xdut.xmncx.nsg13_lv_nmos_flicker[k]^2
let flicker = flicker + onoise_n.xdut.xmpcd.nsg13_lv_pmos_flicker[k]^2 + onoise_n.xdut.xmpcx.nsg13_lv_pmos_flicker[k]^2
let flicker = flicker + onoise_n.xdut.xmno.nsg13_lv_nmos_flicker[k]^2 + onoise_n.xdut.xmpo.nsg13_lv_pmos_flicker[k]^2
let pair = onoise_n.xdut.xmpim.nsg13_lv_pmos_idid[k]^2 + onoise_n.xdut.xmpip.nsg13_lv_pmos_idid[k]^2
let pair = pair + onoise_n.xdut.xmpim.nsg13_lv_pmos_igig[k]^2 + onoise_n.xdut.xmpip.nsg13_lv_pmos_igig[k]^2
let white = total^2 - flicker
let noise_total_nv = total / gain * 1e9
let noise_white_nv = sqrt(white) / gain * 1e9
let nf = white / pair
echo "noise at $&f_noise Hz: total $&noise_total_nv nV/rtHz, white $&noise_white_nv nV/rtHz, nf $&nf"
setplot const

* ----------------------------------------------------------------------------
* Offset over the mismatch draws
* ----------------------------------------------------------------------------
if samples > 0
  setseed 7
  let offset_mv = vector(samples)
  let run = 0
  dowhile run < samples
    if run > 0
      mc_source
    end
    alter vshift dc = 0.40
    op
    let offset_mv[run] = (v(inm) - v(inp)) * 1000
    let run = run + 1
  end
  let mean_mv = mean(offset_mv)
  let sigma_mv = sqrt(mean((offset_mv - mean_mv)^2))
  let three_sigma_mv = 3 * sigma_mv
  echo "offset over $&samples draws: mean $&mean_mv mV, sigma $&sigma_mv mV, 3 sigma $&three_sigma_mv mV"
end

if $failures > 0
  echo "error: the run has failures"
end
.endc
.end
