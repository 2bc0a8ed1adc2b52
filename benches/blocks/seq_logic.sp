* ============================================================================
* seq_logic.sp  sequencer as logic against its gate netlist
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume, after
* make seq. The other corners rewrite the four corner lines. Both forms take
* the harness clock and reset, and each drives its own phase generator.

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../build/seq/ermsha_seq.sp
.include ../../../build/seq/ermsha_seq_logic_pair.sp
.include ../../../spice/ermsha_phases.sp

.param tclk=200n trst=250n

* Devices under test, gates (gate) and logic (logic)
xgate       clk_gate   rst_gate   amp_gate   valid_gate   vdd  0  ermsha_seq
xlogic      clk_logic  rst_logic  amp_logic  valid_logic  vdd  0  ermsha_seq_logic
xph_gate    amp_gate   phr_gate   phrb_gate   pha_gate   late_gate   hold_gate   holdb_gate   vdd  0  ermsha_phases
xph_logic   amp_logic  phr_logic  phrb_logic  pha_logic  late_logic  hold_logic  holdb_logic  vdd  0  ermsha_phases

* Supply ramp, clock and reset as in the harness
* The operating point at the full supply failed at ss_cold, with NaN on every
* node of the gate netlist and of one logic driver, so the supply ramps as in
* the whole-circuit decks.
vsup        vdd        0          pwl(0 0 100n {vdd})
vclk        clk_src    0          pwl(0 0 {tclk/2} 0 {tclk/2+0.25n} {vdd/2} {tclk/2+0.5n} {vdd}
+                                     {tclk} {vdd} {tclk+0.25n} {vdd/2} {tclk+0.5n} 0 {1.5*tclk} 0) r={tclk/2}
rclk_gate   clk_src    clk_gate   50
rclk_logic  clk_src    clk_logic  50
vrst        rst_src    0          pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst_gate   rst_src    rst_gate   1k
rrst_logic  rst_src    rst_logic  1k

* Loads of the phase lines and valid
cphr_gate    phr_gate    0  150f
cphrb_gate   phrb_gate   0  80f
cpha_gate    pha_gate    0  250f
clate_gate   late_gate   0  250f
chold_gate   hold_gate   0  60f
choldb_gate  holdb_gate  0  60f
cvalid_gate  valid_gate  0  20f
cphr_logic   phr_logic   0  150f
cphrb_logic  phrb_logic  0  80f
cpha_logic   pha_logic   0  250f
clate_logic  late_logic  0  250f
chold_logic  hold_logic  0  60f
choldb_logic holdb_logic 0  60f
cvalid_logic valid_logic 0  20f

.option method=gear reltol=1e-5
.tran 10p 1800n 0 100p

.control
run
let vh = 0.5 * vecmax(v(vdd))

* Amp edges 1 to 4 of each kind, on clock rises 2 to 9, and valid. Each is
* measured from its clock edge, because meas keeps seven digits of an
* absolute time. The delays are the means of edges 2 to 4, since the first
* rise of amp after reset differs from the later ones in the logic form, and
* the skews take every edge.
let bad = -1e9
let failed = 0
let skew_rise_max = -1e9
let skew_rise_min = 1e9
let skew_fall_max = -1e9
let skew_fall_min = 1e9
let skew_hold_max = -1e9
let skew_hold_min = 1e9
let delay_rise_gate = 0
let delay_rise_logic = 0
let delay_fall_gate = 0
let delay_fall_logic = 0
let edge = 1
while edge le 4
  let up_count = 2 * edge
  let down_count = 2 * edge + 1
  let gate_rise = bad
  let logic_rise = bad
  let gate_fall = bad
  let logic_fall = bad
  let gate_hold = bad
  let logic_hold = bad
  meas tran gate_rise trig v(clk_src) val=$&vh rise=$&up_count targ v(amp_gate) val=$&vh rise=$&edge
  meas tran logic_rise trig v(clk_src) val=$&vh rise=$&up_count targ v(amp_logic) val=$&vh rise=$&edge
  meas tran gate_fall trig v(clk_src) val=$&vh rise=$&down_count targ v(amp_gate) val=$&vh fall=$&edge
  meas tran logic_fall trig v(clk_src) val=$&vh rise=$&down_count targ v(amp_logic) val=$&vh fall=$&edge
  meas tran gate_hold trig v(clk_src) val=$&vh rise=$&down_count targ v(hold_gate) val=$&vh fall=$&edge
  meas tran logic_hold trig v(clk_src) val=$&vh rise=$&down_count targ v(hold_logic) val=$&vh fall=$&edge
  foreach name gate_rise logic_rise gate_fall logic_fall gate_hold logic_hold
    if $name = bad
      echo measure $name of edge $&edge failed
      let failed = failed + 1
    end
  end
  let skew_rise = (logic_rise - gate_rise) * 1e12
  let skew_fall = (logic_fall - gate_fall) * 1e12
  let skew_hold = (logic_hold - gate_hold) * 1e12
  let skew_rise_max = max(skew_rise_max, skew_rise)
  let skew_rise_min = min(skew_rise_min, skew_rise)
  let skew_fall_max = max(skew_fall_max, skew_fall)
  let skew_fall_min = min(skew_fall_min, skew_fall)
  let skew_hold_max = max(skew_hold_max, skew_hold)
  let skew_hold_min = min(skew_hold_min, skew_hold)
  if edge ge 2
    let delay_rise_gate = delay_rise_gate + gate_rise * 1e12 / 3
    let delay_rise_logic = delay_rise_logic + logic_rise * 1e12 / 3
    let delay_fall_gate = delay_fall_gate + gate_fall * 1e12 / 3
    let delay_fall_logic = delay_fall_logic + logic_fall * 1e12 / 3
  end
  let edge = edge + 1
end

let gate_valid = bad
let logic_valid = bad
meas tran gate_valid trig v(clk_src) val=$&vh rise=8 targ v(valid_gate) val=$&vh rise=1
meas tran logic_valid trig v(clk_src) val=$&vh rise=8 targ v(valid_logic) val=$&vh rise=1
foreach name gate_valid logic_valid
  if $name = bad
    echo measure $name failed
    let failed = failed + 1
  end
end
let delay_valid_gate = gate_valid * 1e12
let delay_valid_logic = logic_valid * 1e12
let skew_valid = delay_valid_logic - delay_valid_gate

echo
echo results in ps
print delay_rise_gate delay_rise_logic delay_fall_gate delay_fall_logic
print delay_valid_gate delay_valid_logic
print skew_rise_min skew_rise_max skew_fall_min skew_fall_max skew_hold_min skew_hold_max skew_valid
print failed
rusage time
.endc
.end
