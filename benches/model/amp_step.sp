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
* The sfdr record's own sine then runs for eleven samples, as in the
* record, through track, the sampling edge and amplify alike. The first is
* its warm-up, and the next ten reach phases 163.125 degrees apart, so that
* each follows a sample at the record's own previous phase and the ten
* spread around the record's path at ten slope sizes. The input is
* full*sin(ph) with ph linear in time, so the level and slope at each
* sampling edge are read exactly from ph.

.param tclk=200n vcm=0.40 full=0.10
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

* Column source, one level per sample and then the record's sine, whose
* phase is zero at the sampling edge of its second sample (3800.7 ns)
.param half_turn={2*asin(1)} win={2*half_turn*1.1328125meg}
.param p1={half_turn/2} p2={asin(2/3)} p3={asin(1/3)}
vph    ph   0  pwl(0 {p1}
+                  805n {p1}           807n {-p3}
+                 1205n {-p3}         1207n {p2}
+                 1605n {p2}          1607n {-p1}
+                 2005n {-p1}         2007n {p3}
+                 2405n {p3}          2407n {-p2}
+                 2805n {-p2}         2807n 0
+                 3205n 0             3207n {-win*593.7n}   7610n {win*3809.3n})
bdif   dif      0  v = {full}*sin(v(ph))
binp   inp_src  0  v = {vcm} + v(dif)
binn   inn_src  0  v = {vcm} - v(dif)
rsp    inp_src  inp  500
rsn    inn_src  inn  500

* Next stage, as benches/harness.inc builds it
vref   vref  0  0.26
xclp   outp  farp  cap_cmim  w=25.8u  l=25.8u
xcln   outn  farn  cap_cmim  w=25.8u  l=25.8u
xlhp   farp  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbp   farp  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlhn   farn  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbn   farn  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
* the least wire on hold and holdb (datasheet Section 2), as in the harness
cwh    hold   0  20f
cwhb   holdb  0  20f

* The end-of-amplify input difference is tens of microvolts, so the node
* error of reltol=1e-5 (about 3 uV) would be of the order of its cubic.
.option method=gear reltol=1e-6
.save v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn) v(dif) v(ph)
.tran 0.1n {38*tclk + 10n} 0 1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata amp_step.dat v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn) v(dif) v(ph)
.endc
.end
