* ============================================================================
* ermsha_opamp.sp  single-ended two-stage opamp
* ============================================================================
* Folded cascode with a PMOS input pair, common-source output stage and
* cascode (Ahuja) compensation into the folding node on the output side.
* Every bias voltage is derived from the 10 uA reference sunk at ib.

.subckt ermsha_opamp inm inp out ib vdd vss

* ----------------------------------------------------------------------------
* Bias branches, 40 uA with the reference
* ----------------------------------------------------------------------------
xmnib  ib    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA reference diode, same unit and gm/ID 8.5 as the sinks
xmnbp  vbp   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA into the PMOS diode
xmpbp  vbp   vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=2      $ PMOS reference, gm/ID 15 so the tail and load keep 0.2 V at ss
xmpcn  vcn   vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=1      $ 5 uA for the NMOS cascode bias
xmncn  vcn   vcn   vss   vss   sg13_lv_nmos  w=1.6u  l=2u             $ strong-inversion diode, fx near 0.29 V, sinks keep 60 mV over vdsat
xmncp  vcp   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=1      $ 5 uA for the PMOS cascode bias
xmpcp  vcp   vcp   vdd   vdd   sg13_lv_pmos  w=1.4u  l=2u             $ strong-inversion diode, load Vsd 50 to 60 mV above its vdsat
xmnbo  vbo   ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=2      $ 10 uA for the output load diode
xmpbo  vbo   vbo   vdd   vdd   sg13_lv_pmos  w=13u   l=0.8u  m=1      $ output load diode of its own: 1/gm 6 k on 2.5 pF of gate, so the Cgd kick of the swing is gone in about 15 ns

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmptl  tail  vbp   vdd   vdd   sg13_lv_pmos  w=10u   l=0.8u  m=28     $ 140 uA tail, gm/ID 15, Vsd near 0.3 V left at ss_cold 1.08 V
xmpim  fd    inm   tail  tail  sg13_lv_pmos  w=84u   l=0.4u  ng=8     $ gm/ID 16, gm 1.2 mS, Vsg 0.51 V at ss_cold, 0.54 mV sigma of the pair
xmpip  fx    inp   tail  tail  sg13_lv_pmos  w=84u   l=0.4u  ng=8     $ wells tied to the tail, so the pair has no body effect

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xmnsd  fd    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=29     $ whole tail current at gm/ID 8.5, gm near that of one input device, so an equal noise share
xmnsx  fx    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=4u    m=29     $ L = 4u for output resistance and 0.33 mV offset share
xmncd  y     vcn   fd    vss   sg13_lv_nmos  w=576u  l=1.2u  ng=16    $ gm/ID 24, wide so that fd and fx stay low impedance against Cc
xmncx  x     vcn   fx    vss   sg13_lv_nmos  w=576u  l=1.2u  ng=16    $ the sink and pair noise at fx then takes the cascode, not Cc to the output

* ----------------------------------------------------------------------------
* Cascoded PMOS mirror load
* ----------------------------------------------------------------------------
xmpcd  y     vcp   pd    vdd   sg13_lv_pmos  w=96u   l=0.8u  ng=12    $ gm/ID 14, vdsat 0.15 V, wider costs phase through the x node
xmpcx  x     vcp   px    vdd   sg13_lv_pmos  w=96u   l=0.8u  ng=12
xmpld  pd    y     vdd   vdd   sg13_lv_pmos  w=64u   l=1.5u  ng=8     $ gm/ID 9, noise 0.56 of one input device, 0.17 mV offset share
xmplx  px    y     vdd   vdd   sg13_lv_pmos  w=64u   l=1.5u  ng=8     $ Vsg 0.6 V leaves y 0.2 V over the folding node at ss

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
xmno   out   x     vss   vss   sg13_lv_nmos  w=20u   l=0.8u  ng=4     $ 270 to 300 uA, gm/ID 7 sets x near 0.55 V for both cascodes
xmpo   out   vbo   vdd   vdd   sg13_lv_pmos  w=13u   l=0.8u  m=30     $ 300 uA, 30 x the vbo diode, gm/ID 14, 0.25 V Vsd at the top of the swing at 1.08 V, L for gain there
xcc    out   fx    cap_cmim  w=56.6u  l=56.6u                         $ Cc = 4.8 pF, in-band noise and 11 tau of settling in amplify

.ends ermsha_opamp
