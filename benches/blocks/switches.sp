* ============================================================================
* switches.sp  on-resistance of the signal-path switches
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume. The
* other corners rewrite the corner lines. Each switch carries 1 mV at the
* source voltage it sees in the circuit, and the sizes are those of
* ermsha_tr.sp and ermsha_amp_net.sp.

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vg     g    0  {vdd}
vx     x    0  0.26

* S1 and S2b, sources at vss
xs1    d1   g  0  0  sg13_lv_nmos  w=10u   l=0.13u  ng=4
vd1    d1   0  1m
* S2a
xs2a   d2   g  0  0  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
vd2    d2   0  1m
* Sr and Sa, near vx
xsr    d3   g  x  0  sg13_lv_nmos  w=0.68u l=0.13u  ng=1
vd3    d3   x  1m
xsa    d4   g  x  0  sg13_lv_nmos  w=0.82u l=0.13u  ng=1
vd4    d4   x  1m

.control
op
let ron_s1 = 1m / -i(vd1)
let ron_s2a = 1m / -i(vd2)
let ron_sr = 1m / -i(vd3)
let ron_sa = 1m / -i(vd4)
let betar = ron_sa / (ron_sr + ron_sa)
print ron_s1 ron_s2a ron_sr ron_sa betar
.endc
.end
