* ============================================================================
* ermsha_bias.sp  opamp reference currents and the vx buffer
* ============================================================================
* vx is a fixed fraction of the supply, copied by a regulated NMOS follower
* whose 1/gm and decoupling capacitor take the charge kicks of the
* summing-node switches.

.subckt ermsha_bias ibias ibp ibn vx vdd vss

* ----------------------------------------------------------------------------
* Input diode and mirrors
* ----------------------------------------------------------------------------
xmpin  ibias  ibias  vdd    vdd    sg13_lv_pmos  w=10u    l=3u          $ strong inversion, Vsg 0.6 V puts the pin near 0.6 V at tt
xmpbp  ibp    ibias  vdd    vdd    sg13_lv_pmos  w=10u    l=3u          $ 10 uA into one opamp's ib diode near 0.45 V
xmpbn  ibn    ibias  vdd    vdd    sg13_lv_pmos  w=10u    l=3u          $ 10 uA into the other opamp
xmptl  tail   ibias  vdd    vdd    sg13_lv_pmos  w=5u     l=3u          $ 5 uA tail of the error amplifier

* ----------------------------------------------------------------------------
* Reference divider
* ----------------------------------------------------------------------------
* vx follows the supply at 0.217 vdd. The top output of the swing then keeps
* the same Vsd over the output PMOS at every supply, and the ratio of two
* rhigh resistors does not move with the resistor corner.
xrtop  vdd    vref   vss    rhigh  w=1u     l=66.2u                     $ 94 kohm, 10 uA at 1.2 V
xrbot  vref   vss    vss    rhigh  w=1u     l=18.2u                     $ 26 kohm, vref = 0.26 V at 1.2 V

* ----------------------------------------------------------------------------
* Error amplifier and follower
* ----------------------------------------------------------------------------
xmpa   da     vref   tail   tail   sg13_lv_pmos  w=8u     l=1u          $ gm/ID 17, 1.1 mV sigma of the pair
xmpb   gf     vx     tail   tail   sg13_lv_pmos  w=8u     l=1u
xmna   da     da     vss    vss    sg13_lv_nmos  w=1u     l=6u          $ Vgs 0.51 V equals the gf level, so no systematic offset
xmnb   gf     da     vss    vss    sg13_lv_nmos  w=1u     l=6u          $ long L for its offset share
xccf   gf     vss    cap_cmim  w=18u    l=18u                           $ 0.49 pF, dominant pole of the regulation loop

xmnf   vdd    gf     vx     vss    sg13_lv_nmos  w=40u    l=0.5u  ng=4  $ 30 uA at gm/ID 24, 1/gm near 1.4 kohm
xrfl   vx     vss    vss    rppd   w=1u     l=33.4u                     $ 8.7 kohm follower load, sinks the positive kicks
xcdx   vx     vss    cap_cmim  w=36.5u  l=36.5u                         $ 2.0 pF decoupling

.ends ermsha_bias
