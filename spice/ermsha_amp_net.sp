* ============================================================================
* ermsha_amp_net.sp  capacitor array and summing-node switches
* ============================================================================
* Every capacitor unit is its own instance with mm_ok=1, because the kit
* draws no cap_cmim mismatch otherwise and copies made with m share a draw.
* The stability and noise benches drive this cell with the opamps outside,
* to break the loops.

.subckt ermsha_amp_net tp tn sp sn outp outn vx phr phrb vss

* ----------------------------------------------------------------------------
* Side p
* ----------------------------------------------------------------------------
xcsp1  sp    tp    cap_cmim  w=20u    l=20u    mm_ok=1   $ Cs = 4 Cu = 2.4 pF, Cu = 0.6 pF for the kT/C of the whole node
xcsp2  sp    tp    cap_cmim  w=20u    l=20u    mm_ok=1
xcsp3  sp    tp    cap_cmim  w=20u    l=20u    mm_ok=1
xcsp4  sp    tp    cap_cmim  w=20u    l=20u    mm_ok=1
xcfp1  sp    outp  cap_cmim  w=20u    l=20u    mm_ok=1   $ Cf = 3 Cu, Cs/(Cf - Cx) = 2
xcfp2  sp    outp  cap_cmim  w=20u    l=20u    mm_ok=1
xcfp3  sp    outp  cap_cmim  w=20u    l=20u    mm_ok=1
xcxp1  sp    outn  cap_cmim  w=20u    l=20u    mm_ok=1   $ Cx = Cu, Cs/(Cf + Cx) = 1 for the common mode

xsrp   outp  phr   sp    vss  sg13_lv_nmos  w=0.68u l=0.13u  ng=1   $ Sr, 1.9 k at tt, 3.6 k at ss_hot: resets the summing node within the phase, limits the kick into vx
xsap   sp    phr   vx    vss  sg13_lv_nmos  w=0.82u l=0.13u  ng=1   $ Sa, betar = W(Sr)/(W(Sr) + W(Sa)) = 0.45
xsdp   sp    phrb  sp    vss  sg13_lv_nmos  w=0.75u l=0.13u  ng=1   $ dummy, half of Sr + Sa channel charge at sp

* ----------------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------------
xcsn1  sn    tn    cap_cmim  w=20u    l=20u    mm_ok=1
xcsn2  sn    tn    cap_cmim  w=20u    l=20u    mm_ok=1
xcsn3  sn    tn    cap_cmim  w=20u    l=20u    mm_ok=1
xcsn4  sn    tn    cap_cmim  w=20u    l=20u    mm_ok=1
xcfn1  sn    outn  cap_cmim  w=20u    l=20u    mm_ok=1
xcfn2  sn    outn  cap_cmim  w=20u    l=20u    mm_ok=1
xcfn3  sn    outn  cap_cmim  w=20u    l=20u    mm_ok=1
xcxn1  sn    outp  cap_cmim  w=20u    l=20u    mm_ok=1

xsrn   outn  phr   sn    vss  sg13_lv_nmos  w=0.68u l=0.13u  ng=1
xsan   sn    phr   vx    vss  sg13_lv_nmos  w=0.82u l=0.13u  ng=1
xsdn   sn    phrb  sn    vss  sg13_lv_nmos  w=0.75u l=0.13u  ng=1

.ends ermsha_amp_net
