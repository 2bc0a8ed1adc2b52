* ============================================================================
* ermsha_opamp.sp  single-ended two-stage opamp
* ============================================================================
* Folded cascode with a PMOS input pair, common-source output stage and
* cascode (Ahuja) compensation into the folding node on the output side.
* Every bias voltage is derived from the 10 uA reference sunk at ib.

.subckt ermsha_opamp inm inp out ib vdd vss

* ----------------------------------------------------------------------------
* Bias branches, 45 uA with the reference
* ----------------------------------------------------------------------------
xmnib  ib    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA reference diode, same unit and gm/ID 8.5 as the sinks
xmnbp  vbp   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA into the PMOS diode
xmpbp  vbp   vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=2      $ PMOS reference, gm/ID 15 so the tail and load keep 0.2 V at ss
xmpcn  vcn   vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=2      $ 10 uA for the NMOS cascode bias, twice the gm on vcn for 12 uW
xmncn  vcn   vcn   vss   vss   sg13_lv_nmos  w=1.6u  l=2u    m=2      $ strong-inversion diode, fx near 0.29 V, sinks keep 60 mV over vdsat
xmccn  vss   vcn   vss   vss   sg13_lv_nmos  w=250u  l=8u    ng=10    $ 21 to 23 pF of gate on vcn: the folding nodes' kick no longer leaves a slow tail, and vcn is charged by the first valid sample after power-up
xmncp  vcp   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=1      $ 5 uA for the PMOS cascode bias
xmpcp  vcp   vcp   vdd   vdd   sg13_lv_pmos  w=1.4u  l=2u             $ strong-inversion diode, load Vsd 50 to 60 mV above its vdsat
xmnbo  vbo   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA for the output load diode
xmpbo  vbo   vbo   vdd   vdd   sg13_lv_pmos  w=13u   l=0.8u  m=1      $ output load diode of its own: 1/gm 6 k on 2.5 pF of gate, so the Cgd kick of the swing is gone in about 15 ns

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmptl  tail  vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=44     $ 236 uA tail at tt, gm/ID 15, Vsd near 0.3 V left at ss_cold 1.08 V
xmpim  fd    inm   tail  tail  sg13_lv_pmos  w=240u  l=0.4u  ng=20    $ gm/ID 19, gm 2.3 mS, wide for gm1 at little current, Cc grows with it
xmpip  fx    inp   tail  tail  sg13_lv_pmos  w=240u  l=0.4u  ng=20    $ wells tied to the tail, so the pair has no body effect

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xmnsd  fd    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=40     $ 192 uA at gm/ID 8.5, the pair current plus 74 uA for the cascode
xmnsx  fx    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=40     $ L = 4u for output resistance and offset share
xmncd  y     vcn   fd    vss   sg13_lv_nmos  w=900u  l=0.8u  ng=24    $ 74 uA at gm/ID 30, low impedance at fx against the 7.3 pF of Cc
xmncx  x     vcn   fx    vss   sg13_lv_nmos  w=900u  l=0.8u  ng=24    $ the sink and pair noise at fx then takes the cascode, not Cc to the output

* ----------------------------------------------------------------------------
* Cascoded PMOS mirror load
* ----------------------------------------------------------------------------
xmpcd  y     vcp   pd    vdd   sg13_lv_pmos  w=132u  l=0.8u  ng=16    $ gm/ID 15, vdsat 0.15 V, wider costs phase through the x node
xmpcx  x     vcp   px    vdd   sg13_lv_pmos  w=132u  l=0.8u  ng=16
xmpld  pd    y     vdd   vdd   sg13_lv_pmos  w=88u   l=1.5u  ng=11    $ gm/ID 10 at 74 uA, a longer L costs more phase than it saves noise
xmplx  px    y     vdd   vdd   sg13_lv_pmos  w=88u   l=1.5u  ng=11    $ Vsg 0.6 V leaves y 0.2 V over the folding node at ss

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
xmno   out   x     vss   vss   sg13_lv_nmos  w=16.8u l=0.8u  ng=4     $ 266 uA at tt, gm/ID 7 sets x near 0.52 V for both cascodes
xmpo   out   vbo   vdd   vdd   sg13_lv_pmos  w=13u   l=0.8u  m=25     $ 25 x the vbo diode, gm/ID 13, current for the rising slew onto Cc, 0.25 V Vsd at the top of the swing at 1.08 V
xcc    out   fx    cap_cmim  w=69.7u  l=69.7u                          $ Cc = 7.3 pF, in-band noise kT/(beta Cc), bandwidth gm1/Cc for 0.4 mV at ss_hot

.ends ermsha_opamp
