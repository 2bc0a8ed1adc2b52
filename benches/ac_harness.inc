* ============================================================================
* ac_harness.inc  core held in one phase for .ac and .noise
* ============================================================================
* The deck sets track (1 in reset, 0 in amplify) and the injections injp
* and injn. The opamps sit outside ermsha_amp_net, behind a zero-volt source
* at each output, so that the loops can be broken. In amplify each summing
* node gets its DC path from the output through 1 GH and a 0.40 V shift,
* which puts the outputs at mid-scale and is open at loop frequencies. In
* reset the path is opened by its series resistor, to leave Sr and Sa alone.

xbias  ibias  ibp  ibn  vx  vdd  0                        ermsha_bias
xopp   sp  vx  opamp_p  ibp  vdd  0                       ermsha_opamp
xopn   sn  vx  opamp_n  ibn  vdd  0                       ermsha_opamp
xnet   tp  tn  sp  sn  outp  outn  vx  phr  phrb  0       ermsha_amp_net
xtrp   inp  tp  pha  pha_late  0                          ermsha_tr
xtrn   inn  tn  pha  pha_late  0                          ermsha_tr

vinjp  outp  opamp_p  dc 0  ac {injp}
vinjn  outn  opamp_n  dc 0  ac {injn}

* Supply, bias and phases
vsup   vdd  0  {vdd}
iib    ibias  0  10u
vphr   phr       0  {track*vdd}
vphrb  phrb      0  {(1-track)*vdd}
vpha   pha       0  {(1-track)*vdd}
vphl   pha_late  0  {(1-track)*vdd}
vhold  hold      0  {(1-track)*vdd}
vholdb holdb     0  {track*vdd}

* Column source, noiseless, since the source is excluded
vinp   inp_src  0  dc {vcm}  ac {acin}
vinn   inn_src  0  {vcm}
rsp    inp_src  inp  500  noisy=0
rsn    inn_src  inn  500  noisy=0

* Next stage
vref   vref  0  0.26
xclp   outp  farp  cap_cmim  w=25.8u  l=25.8u
xcln   outn  farn  cap_cmim  w=25.8u  l=25.8u
xlhp   farp  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbp   farp  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlhn   farn  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbn   farn  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u

* Summing-node DC paths
lfp    outp  dcp  1G
rdcp   dcp   dcq  {1m + track*1e15}  noisy=0
vshp   dcq   sp   0.40
lfn    outn  dcn  1G
rdcn   dcn   dcr  {1m + track*1e15}  noisy=0
vshn   dcr   sn   0.40
