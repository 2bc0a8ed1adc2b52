* ============================================================================
* phases.sp  phase generator edges and gaps
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume. The
* other corners rewrite the three corner lines (vdd, temp, mos section).

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.include ../../../spice/ermsha_phases.sp

* Device under test
xdut  amp  phr  phrb  pha  pha_late  hold  holdb  vdd  0  ermsha_phases

* Supply and amp drive, 2.5 MHz through a cell's output resistance
vsup  vdd      0    {vdd}
vamp  amp_src  0    pulse(0 {vdd} 50n 0.2n 0.2n 199.8n 400n)
ramp  amp_src  amp  1k

* Line loads, the charge that each line takes from the block at tt in the
* whole circuit with the extracted core, over the supply
cphr    phr       0  95f
cphrb   phrb      0  75f
cpha    pha       0  73f
clate   pha_late  0  71f
chold   hold      0  60f
choldb  holdb     0  60f

.option method=gear reltol=1e-4
.tran 50p 320n

.control
run

* Thresholds at 10, 50 and 90 % of the supply
let vh  = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]

* Amplify edge at 50 ns, track edge at 250 ns
let bad = -1e9
foreach name t_amp_rise t_phr_fall t_phrb_rise t_holdb_fall t_hold_rise t_pha_rise t_late_rise t_amp_fall t_hold_fall t_holdb_rise t_pha_fall t_late_fall t_phr_rise t_phrb_fall
  let $name = bad
end
meas tran t_amp_rise    when v(amp)=$&vh       rise=1 from=20n to=240n
meas tran t_phr_fall    when v(phr)=$&vh       fall=1 from=20n to=240n
meas tran t_phrb_rise   when v(phrb)=$&vh      rise=1 from=20n to=240n
meas tran t_holdb_fall  when v(holdb)=$&vh     fall=1 from=20n to=240n
meas tran t_hold_rise   when v(hold)=$&vh      rise=1 from=20n to=240n
meas tran t_pha_rise    when v(pha)=$&vh       rise=1 from=20n to=240n
meas tran t_late_rise   when v(pha_late)=$&vh  rise=1 from=20n to=240n
meas tran t_amp_fall    when v(amp)=$&vh       fall=1 from=240n to=320n
meas tran t_hold_fall   when v(hold)=$&vh      fall=1 from=240n to=320n
meas tran t_holdb_rise  when v(holdb)=$&vh     rise=1 from=240n to=320n
meas tran t_pha_fall    when v(pha)=$&vh       fall=1 from=240n to=320n
meas tran t_late_fall   when v(pha_late)=$&vh  fall=1 from=240n to=320n
meas tran t_phr_rise    when v(phr)=$&vh       rise=1 from=240n to=320n
meas tran t_phrb_fall   when v(phrb)=$&vh      fall=1 from=240n to=320n

* 10 to 90 % edges
foreach name e_phr_fall e_phrb_rise e_holdb_fall e_hold_rise e_pha_rise e_late_rise e_hold_fall e_holdb_rise e_pha_fall e_late_fall e_phr_rise e_phrb_fall
  let $name = bad
end
meas tran e_phr_fall    trig v(phr) val=$&vhi      fall=1 targ v(phr) val=$&vlo      fall=1 from=20n to=240n
meas tran e_phrb_rise   trig v(phrb) val=$&vlo     rise=1 targ v(phrb) val=$&vhi     rise=1 from=20n to=240n
meas tran e_holdb_fall  trig v(holdb) val=$&vhi    fall=1 targ v(holdb) val=$&vlo    fall=1 from=20n to=240n
meas tran e_hold_rise   trig v(hold) val=$&vlo     rise=1 targ v(hold) val=$&vhi     rise=1 from=20n to=240n
meas tran e_pha_rise    trig v(pha) val=$&vlo      rise=1 targ v(pha) val=$&vhi      rise=1 from=20n to=240n
meas tran e_late_rise   trig v(pha_late) val=$&vlo rise=1 targ v(pha_late) val=$&vhi rise=1 from=20n to=240n
meas tran e_hold_fall   trig v(hold) val=$&vhi     fall=1 targ v(hold) val=$&vlo     fall=1 from=240n to=320n
meas tran e_holdb_rise  trig v(holdb) val=$&vlo    rise=1 targ v(holdb) val=$&vhi    rise=1 from=240n to=320n
meas tran e_pha_fall    trig v(pha) val=$&vhi      fall=1 targ v(pha) val=$&vlo      fall=1 from=240n to=320n
meas tran e_late_fall   trig v(pha_late) val=$&vhi fall=1 targ v(pha_late) val=$&vlo fall=1 from=240n to=320n
meas tran e_phr_rise    trig v(phr) val=$&vlo      rise=1 targ v(phr) val=$&vhi      rise=1 from=240n to=320n
meas tran e_phrb_fall   trig v(phrb) val=$&vhi     fall=1 targ v(phrb) val=$&vlo     fall=1 from=240n to=320n

* Overlap, the larger of two phases' lower voltage over the whole run
let both_phr_pha    = (v(phr) + v(pha) - abs(v(phr) - v(pha))) / 2
let both_phr_late   = (v(phr) + v(pha_late) - abs(v(phr) - v(pha_late))) / 2
let both_phr_hold   = (v(phr) + v(hold) - abs(v(phr) - v(hold))) / 2
let both_hold_holdb = (v(hold) + v(holdb) - abs(v(hold) - v(holdb))) / 2
foreach name v_phr_pha v_phr_late v_phr_hold v_hold_holdb
  let $name = bad
end
meas tran v_phr_pha     max both_phr_pha    from=0 to=320n
meas tran v_phr_late    max both_phr_late   from=0 to=320n
meas tran v_phr_hold    max both_phr_hold   from=0 to=320n
meas tran v_hold_holdb  max both_hold_holdb from=0 to=320n

* Every measure must have run
let failed = 0
foreach name t_amp_rise t_phr_fall t_phrb_rise t_holdb_fall t_hold_rise t_pha_rise t_late_rise t_amp_fall t_hold_fall t_holdb_rise t_pha_fall t_late_fall t_phr_rise t_phrb_fall e_phr_fall e_phrb_rise e_holdb_fall e_hold_rise e_pha_rise e_late_rise e_hold_fall e_holdb_rise e_pha_fall e_late_fall e_phr_rise e_phrb_fall v_phr_pha v_phr_late v_phr_hold v_hold_holdb
  if $name = bad
    echo measure $name failed
    let failed = failed + 1
  end
end

* Delays from the amp edge, in ns
let d_phr_fall    = (t_phr_fall   - t_amp_rise) * 1e9
let d_phrb_rise   = (t_phrb_rise  - t_amp_rise) * 1e9
let d_holdb_fall  = (t_holdb_fall - t_amp_rise) * 1e9
let d_hold_rise   = (t_hold_rise  - t_amp_rise) * 1e9
let d_pha_rise    = (t_pha_rise   - t_amp_rise) * 1e9
let d_late_rise   = (t_late_rise  - t_amp_rise) * 1e9
let d_hold_fall   = (t_hold_fall  - t_amp_fall) * 1e9
let d_holdb_rise  = (t_holdb_rise - t_amp_fall) * 1e9
let d_pha_fall    = (t_pha_fall   - t_amp_fall) * 1e9
let d_late_fall   = (t_late_fall  - t_amp_fall) * 1e9
let d_phr_rise    = (t_phr_rise   - t_amp_fall) * 1e9
let d_phrb_fall   = (t_phrb_fall  - t_amp_fall) * 1e9
let delay_max = max(vecmax(d_late_rise), max(vecmax(d_phr_rise), vecmax(d_phrb_fall)))

* Gaps and orders, in ns
let gap_phr_hold    = (t_hold_rise  - t_phr_fall)   * 1e9
let gap_phr_pha     = (t_pha_rise   - t_phr_fall)   * 1e9
let gap_holdb_hold  = (t_hold_rise  - t_holdb_fall) * 1e9
let gap_hold_holdb  = (t_holdb_rise - t_hold_fall)  * 1e9
let gap_pha_phr     = (t_phr_rise   - t_pha_fall)   * 1e9
let gap_late_phr    = (t_phr_rise   - t_late_fall)  * 1e9
let lead_hold_rise  = (t_pha_rise   - t_hold_rise)  * 1e9
let lead_hold_fall  = (t_pha_fall   - t_hold_fall)  * 1e9
let late_delay      = (t_late_rise  - t_pha_rise)   * 1e9
let skew_phrb_fall  = (t_phrb_rise  - t_phr_fall)   * 1e9
let skew_phrb_rise  = (t_phrb_fall  - t_phr_rise)   * 1e9
let gap_min = min(gap_phr_hold, min(gap_phr_pha, min(gap_holdb_hold, min(gap_hold_holdb, min(gap_pha_phr, gap_late_phr)))))

* Edges, in ns
foreach name e_phr_fall e_phrb_rise e_holdb_fall e_hold_rise e_pha_rise e_late_rise e_hold_fall e_holdb_rise e_pha_fall e_late_fall e_phr_rise e_phrb_fall
  let $name = $name * 1e9
end
let edge_max = max(e_phr_fall, max(e_phrb_rise, max(e_holdb_fall, max(e_hold_rise, max(e_pha_rise, max(e_late_rise, max(e_hold_fall, max(e_holdb_rise, max(e_pha_fall, max(e_late_fall, max(e_phr_rise, e_phrb_fall)))))))))))

echo
echo results
print d_phr_fall d_phrb_rise d_holdb_fall d_hold_rise d_pha_rise d_late_rise
print d_hold_fall d_holdb_rise d_pha_fall d_late_fall d_phr_rise d_phrb_fall
print gap_phr_hold gap_phr_pha gap_holdb_hold gap_hold_holdb gap_pha_phr gap_late_phr
print lead_hold_rise lead_hold_fall late_delay skew_phrb_fall skew_phrb_rise
print e_phr_fall e_phrb_rise e_holdb_fall e_hold_rise e_pha_rise e_late_rise
print e_hold_fall e_holdb_rise e_pha_fall e_late_fall e_phr_rise e_phrb_fall
print v_phr_pha v_phr_late v_phr_hold v_hold_holdb
print gap_min delay_max edge_max failed
.endc
.end
