* ============================================================================
* amp_step.sp  stepping transient of the analog path, no sequencer
* ============================================================================
* The blocks of the top cell but the sequencer, driven by an ideal amp from
* the clock's edges. The input difference takes a new level in every sample,
* seven levels from -full to +full per side after one warm-up sample at
* +full, so that every amplify phase is a step from the reset level to a new
* output level. The second sample repeats +full and is the full-scale step
* that the model times.
*
* The held sample also depends on the sample before it, because reset has not
* quite finished when phr falls. The levels are therefore taken out of order,
* so that the previous level differs from the present one in a way that lets
* the two dependences be fitted apart.
*
* Each level is applied 5 ns into its track phase, once hold and pha have
* fallen, so that the leakage in amplify sees the sampled level.
*
* Ten ramps follow the levels. Each runs on the sfdr record's own sine
* through its track phase and reaches full*sin(theta) at the sampling edge
* with the slope +-win*full*cos(theta), for theta of 0, +-30 and +-60
* degrees, so that the ramps sit every 30 degrees around the record's path
* but for the two DC levels at +-full. Three slope sizes let the cubic slope
* term be told from the linear one, and the ramps' mirror pairs keep the
* even part of the held difference apart from the odd. Each ramp stops 2.3
* ns after the sampling edge, once phr is low, and the input stays there
* through amplify. The input is full*sin(ph), and ph is linear in time
* within each ramp, so the level and slope at the edge are read exactly
* from ph.

.param tclk=200n vcm=0.40 full=0.10
.param l2={2*full/3} l3={full/3}
.include ../../spice/ermsha_amp.sp

vsup   vdd      0  {vdd}
iib    ibias    0  10u
vamp   amp      0  pulse(0 {vdd} {tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})

xph    amp    phr  phrb  pha  pha_late  hold  holdb  vdd  0  ermsha_phases
xbias  ibias  ibp  ibn  vx  vdd  0                          ermsha_bias
xtrp   inp    tp   pha   pha_late  0                        ermsha_tr
xtrn   inn    tn   pha   pha_late  0                        ermsha_tr
xamp   tp  tn  outp  outn  vx  ibp  ibn  phr  phrb  vdd  0  ermsha_amp

* Wire loads of the top cell
xwph   phr       0  cparasitic  c=40f
xwpb   phrb      0  cparasitic  c=30f
xwpa   pha       0  cparasitic  c=40f
xwpl   pha_late  0  cparasitic  c=40f

* Column source, one level or ramp per sample. Each ramp's phase moves by
* before over the 193.7 ns up to its sampling edge and by after over the
* 2.3 ns beyond it. dN is the phase of N degrees at the edge.
.param half_turn={2*asin(1)} win={2*half_turn*1.1328125meg}
.param before={win*193.7n} after={win*2.3n}
.param p1={half_turn/2} p2={asin(2/3)} p3={asin(1/3)}
.param d30={half_turn/6} d60={half_turn/3} d120={2*half_turn/3} d150={5*half_turn/6}
.param d180={half_turn} d210={7*half_turn/6} d240={4*half_turn/3} d300={-half_turn/3}
.param d330={-half_turn/6}
vph    ph   0  pwl(0 {p1}
+                  805n {p1}           807n {-p3}
+                 1205n {-p3}         1207n {p2}
+                 1605n {p2}          1607n {-p1}
+                 2005n {-p1}         2007n {p3}
+                 2405n {p3}          2407n {-p2}
+                 2805n {-p2}         2807n 0
+                 3205n 0             3207n {d60-before}    3403n {d60+after}
+                 3605n {d60+after}   3607n {d180-before}   3803n {d180+after}
+                 4005n {d180+after}  4007n {d330-before}   4203n {d330+after}
+                 4405n {d330+after}  4407n {d120-before}   4603n {d120+after}
+                 4805n {d120+after}  4807n {d30-before}    5003n {d30+after}
+                 5205n {d30+after}   5207n {d240-before}   5403n {d240+after}
+                 5605n {d240+after}  5607n {-before}       5803n {after}
+                 6005n {after}       6007n {d150-before}   6203n {d150+after}
+                 6405n {d150+after}  6407n {d300-before}   6603n {d300+after}
+                 6805n {d300+after}  6807n {d210-before}   7003n {d210+after})
bdif   dif      0  v = {full}*sin(v(ph))
binp   inp_src  0  v = {vcm} + v(dif)
binn   inn_src  0  v = {vcm} - v(dif)
rsp    inp_src  inp  500
rsn    inn_src  inn  500

* Next stage
vref   vref  0  0.26
xclp   outp  farp  cap_cmim  w=25.8u  l=25.8u
xcln   outn  farn  cap_cmim  w=25.8u  l=25.8u
xlhp   farp  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbp   farp  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlhn   farn  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbn   farn  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u

* The end-of-amplify input difference is tens of microvolts, so the node
* error of reltol=1e-5 (about 3 uV) would be of the order of its cubic.
.option method=gear reltol=1e-6
.save v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn) v(dif) v(ph)
.tran 0.1n {36*tclk + 10n} 0 1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata amp_step.dat v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn) v(dif) v(ph)
.endc
.end
