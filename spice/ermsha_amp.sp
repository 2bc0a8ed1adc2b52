* ============================================================================
* ermsha_amp.sp  opamp-reset amplifier core, both sides
* ============================================================================

.subckt ermsha_amp tp tn outp outn vx ibp ibn phr phrb vdd vss

xopp   sp  vx  outp  ibp  vdd  vss  ermsha_opamp
xopn   sn  vx  outn  ibn  vdd  vss  ermsha_opamp
xnet   tp  tn  sp  sn  outp  outn  vx  phr  phrb  vss  ermsha_amp_net

.ends ermsha_amp
