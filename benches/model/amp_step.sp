* ============================================================================
* amp_step.sp  closed-loop step of the analog path, no sequencer
* ============================================================================
* The blocks of the top cell but the sequencer, driven by an ideal amp from
* the clock's edges. The inputs are held at a full-scale and a half-scale
* difference in two runs, so that every amplify phase is a step from the
* reset level to one of four output levels.

.param tclk=200n vcm=0.40 level=0.10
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

* Column source and next stage
vinp   inp_src  0  {vcm + level}
vinn   inn_src  0  {vcm - level}
rsp    inp_src  inp  500
rsn    inn_src  inn  500
vref   vref  0  0.26
xclp   outp  farp  cap_cmim  w=25.8u  l=25.8u
xcln   outn  farn  cap_cmim  w=25.8u  l=25.8u
xlhp   farp  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbp   farp  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlhn   farn  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbn   farn  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u

.option method=gear reltol=1e-5
.save v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn)
.tran 0.1n {4*tclk + 30n} 0 1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata amp_step.dat v(amp) v(phr) v(pha) v(pha_late) v(hold) v(outp) v(outn) v(tp) v(tn) v(vx) v(xamp.sp) v(xamp.sn)
alterparam level=0.05
reset
run
wrdata amp_step_half.dat v(hold) v(outp) v(outn) v(vx) v(xamp.sp) v(xamp.sn)
.endc
.end
