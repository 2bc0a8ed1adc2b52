* ============================================================================
* ermsha.sp  sample-and-hold amplifier, top cell
* ============================================================================

.subckt ermsha inp inn outp outn clk rst_n ibias hold holdb valid vdd vss

xseq   clk  rst_n  amp  valid  vdd  vss                     ermsha_seq
xph    amp  phr  phrb  pha  pha_late  hold  holdb  vdd  vss  ermsha_phases
xbias  ibias  ibp  ibn  vx  vdd  vss                         ermsha_bias

xtrp   inp  tp  pha  pha_late  vss                           ermsha_tr
xtrn   inn  tn  pha  pha_late  vss                           ermsha_tr

xamp   tp  tn  outp  outn  vx  ibp  ibn  phr  phrb  vdd  vss  ermsha_amp

* Estimated wire loads
xwph   phr       vss  cparasitic  c=40f    $ phase lines across the core
xwpb   phrb      vss  cparasitic  c=30f
xwpa   pha       vss  cparasitic  c=40f
xwpl   pha_late  vss  cparasitic  c=40f

.ends ermsha
