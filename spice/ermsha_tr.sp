* ============================================================================
* ermsha_tr.sp  two-section R-MOSFET track-and-reset, one side
* ============================================================================
.subckt ermsha_tr in tp pha pha_late vss

* Sections
xr1   in   mid  vss  rhigh         w=1u    l=1.6u               $ 2.5 k typ, tau with Cs 14.7 ns at ss_cold wcs
xr2   mid  tp   vss  rhigh         w=1u    l=1.6u               $ same as R1, leakage divider

* Reset switches
xs1   mid  pha       vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4  $ 91 ohm at ss_hot, leakage 0.08 % with S2b
xs2a  tp   pha       vss  vss  sg13_lv_nmos  w=0.6u l=0.13u  ng=1  $ weak, 1.2 k at tt: tp falls over 5 ns, limits sp dip
xs2b  tp   pha_late  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4  $ strong, 91 ohm at ss_hot once tp is low

* Estimated wire loads
xcw1  mid  vss  cparasitic  c=15f                               $ R1-R2 joint and S1 drain
xcw2  tp   vss  cparasitic  c=25f                               $ route to the capacitor array

.ends ermsha_tr
