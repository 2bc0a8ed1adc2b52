* ============================================================================
* bias.sp  bias network currents, vx, kick recovery and start-up
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume. The
* other corners rewrite the corner lines (vdd, temp and the three sections).

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include ../../../spice/ermsha_bias.sp

* ----------------------------------------------------------------------------
* Static supply, ideal 10 uA sink
* ----------------------------------------------------------------------------
xdut   ibias  ibp  ibn  vx  vdd  0  ermsha_bias
vsup   vdd    0    {vdd}
iin    ibias  0    10u

* Opamp reference diodes behind ammeters
vmp    ibp   ibpd  0
vmn    ibn   ibnd  0
xdp    ibpd  ibpd  0  0  sg13_lv_nmos  w=2.4u  l=4u  m=2
xdn    ibnd  ibnd  0  0  sg13_lv_nmos  w=2.4u  l=4u  m=2

* Summing-node kicks: 3 pF precharged 20 mV above, then below, vx
rvf    vx    vxf   1meg
cvf    vxf   0     1u
epre   pre   0     vxf  0  1
vkick  kick  pre   pulse(20m -20m 1u 0.1n 0.1n 399.9n 800n)
ck     k     0     3p
sa     k     kick  phpre  0  swk
sb     k     vx    phcon  0  swk
vpre   phpre 0     pulse(0 1 0 0.1n 0.1n 190n 400n)
vcon   phcon 0     pulse(0 1 200n 0.1n 0.1n 190n 400n)
.model swk sw vt=0.5 vh=0 ron=20 roff=1e12

* ----------------------------------------------------------------------------
* Supply ramp of 10 us
* ----------------------------------------------------------------------------
xrmp   ibr  ibpr  ibnr  vxr  vddr  0  ermsha_bias
vsupr  vddr 0     pwl(0 0 10u {vdd})
iinr   ibr  0     10u
vmpr   ibpr ibprd 0
xdpr   ibprd ibprd 0  0  sg13_lv_nmos  w=2.4u  l=4u  m=2
xdnr   ibnr ibnr  0  0  sg13_lv_nmos  w=2.4u  l=4u  m=2

.option method=gear reltol=1e-4

.control
let bad = -1e9
set failures = 0

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let pin = v(ibias)
let ibp_ua = i(vmp) * 1e6
let ibn_ua = i(vmn) * 1e6
let supply_ua = -i(vsup) * 1e6
let vx_mv = v(vx) * 1000
let vx_supply = v(vx) / v(vdd)
echo "vx $&vx_mv mV, $&vx_supply of vdd"
echo "ibp $&ibp_ua uA, ibn $&ibn_ua uA, pin $&pin V, supply $&supply_ua uA"
if (pin < 0.4) | (pin > 0.8)
  echo "error: ibias pin outside 0.4 to 0.8 V"
  set failures = 1
end

* ----------------------------------------------------------------------------
* Kick recovery, both polarities
* ----------------------------------------------------------------------------
tran 0.05n 2.0u 0.9u
meas tran vx_dn_before  find v(vx) at=1.395u
meas tran vx_dn_peak    min  v(vx) from=1.4u to=1.59u
meas tran vx_up_before  find v(vx) at=1.795u
meas tran vx_up_peak    max  v(vx) from=1.8u to=1.99u
let up_band = vx_up_before + 1m
let dn_band = vx_dn_before - 1m
let t_up = bad
let t_dn = bad
meas tran t_dn when v(vx)=dn_band cross=last from=1.4u to=1.59u
meas tran t_up when v(vx)=up_band cross=last from=1.8u to=1.99u
let kick_up_mv = (vx_up_peak - vx_up_before) * 1000
let kick_dn_mv = (vx_dn_peak - vx_dn_before) * 1000
let recover_dn_ns = (t_dn - 1.4u) * 1e9
let recover_up_ns = (t_up - 1.8u) * 1e9
echo "kick +20 mV on 3 pF: step $&kick_up_mv mV, back within 1 mV in $&recover_up_ns ns"
echo "kick -20 mV on 3 pF: step $&kick_dn_mv mV, back within 1 mV in $&recover_dn_ns ns"
if (t_up = bad) | (t_dn = bad)
  echo "error: a kick measurement failed"
  set failures = 1
end

* ----------------------------------------------------------------------------
* Start-up from the supply ramp
* ----------------------------------------------------------------------------
tran 5n 30u
meas tran vxr_final find v(vxr) at=30u
meas tran ibpr_final find i(vmpr) at=30u
let vxr_band = vxr_final - 1m
let t_vx_up = bad
meas tran t_vx_up when v(vxr)=vxr_band cross=last
let vxr_final_mv = vxr_final * 1000
let ibpr_final_ua = ibpr_final * 1e6
let t_vx_up_us = t_vx_up * 1e6
echo "start-up: vx $&vxr_final_mv mV and ibp $&ibpr_final_ua uA at 30 us, vx within 1 mV from $&t_vx_up_us us"
if (t_vx_up = bad) | (t_vx_up > 20u)
  echo "error: vx not up within 10 us after the ramp"
  set failures = 1
end

if $failures > 0
  echo "error: the run has failures"
end
.endc
.end
