* ============================================================================
* harness.inc  whole-circuit testbench around the top cell
* ============================================================================
* The deck sets tramp (supply ramp), trst (reset release) and tclk, drives
* inp_src and inn_src, and includes a form of the sequencer after this file.
* Rising clock edges fall at (k + 1/2) tclk.

* Every analog block is included here, so that a configuration that lists
* only the drawn core still finds the others. signoff drops these copies of
* the cells that a configuration lists.
.include ../spice/ermsha.sp
.include ../spice/ermsha_amp.sp
.include ../spice/ermsha_tr.sp
.include ../spice/ermsha_bias.sp
.include ../spice/ermsha_phases.sp

xdut   inp  inn  outp  outn  clk  rst_n  ibias  hold  holdb  valid  vdd  0  ermsha

* Supply and bias
vsup   vdd      0  pwl(0 0 {tramp} {vdd})
iib    ibias    0  10u

* Clock and reset through their drivers
* The clock has 0.5 ns edges with a corner exactly at vdd/2 in the middle of
* each. The logic form of the sequencer reads clk at that breakpoint, so clk
* must carry no capacitance.
vclk   clk_src  0  pwl(0 0 {tclk/2} 0 {tclk/2+0.25n} {vdd/2} {tclk/2+0.5n} {vdd}
+                      {tclk} {vdd} {tclk+0.25n} {vdd/2} {tclk+0.5n} 0 {1.5*tclk} 0) r={tclk/2}
rclk   clk_src  clk  50
vrst   rst_src  0  pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst   rst_src  rst_n  1k

* Column source, 500 ohm per side
rsp    inp_src  inp  500
rsn    inn_src  inn  500

* Next stage, 1.0 pF per side with its far plate switched to 0.26 V
vref   vref  0  0.26
xclp   outp  farp  cap_cmim  w=25.8u  l=25.8u
xcln   outn  farn  cap_cmim  w=25.8u  l=25.8u
xlhp   farp  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbp   farp  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlhn   farn  hold   vref  0  sg13_lv_nmos  w=2u  l=0.13u
xlbn   farn  holdb  vref  0  sg13_lv_nmos  w=2u  l=0.13u
cvl    valid  0  20f
* The least wire that hold and holdb must carry besides the switch gates
* (datasheet Section 2). Each driver's gate-drain capacitance kicks its line
* beyond a rail at the start of each edge, and the two 2u gates on each line
* alone leave holdb 81 mV above vdd at ss_cold. 20 fF divides the kick to
* 44 mV there.
cwh    hold   0  20f
cwhb   holdb  0  20f
