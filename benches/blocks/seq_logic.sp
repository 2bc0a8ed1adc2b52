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

* Amp edges 1 to 4 of each kind, on clock rises 2 to 9, and valid. The
* delays are the means of edges 2 to 4, because the first rise of amp after
* reset differs from the later ones by a few picoseconds in the logic form.
* The skews take every edge.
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
  let clock_up = bad
  let clock_down = bad
  let gate_rise = bad
  let logic_rise = bad
  let gate_fall = bad
  let logic_fall = bad
  let gate_hold = bad
  let logic_hold = bad
  meas tran clock_up when v(clk_src)=$&vh rise=$&up_count
  meas tran clock_down when v(clk_src)=$&vh rise=$&down_count
  meas tran gate_rise when v(amp_gate)=$&vh rise=$&edge
  meas tran logic_rise when v(amp_logic)=$&vh rise=$&edge
  meas tran gate_fall when v(amp_gate)=$&vh fall=$&edge
  meas tran logic_fall when v(amp_logic)=$&vh fall=$&edge
  meas tran gate_hold when v(hold_gate)=$&vh fall=$&edge
  meas tran logic_hold when v(hold_logic)=$&vh fall=$&edge
  foreach name clock_up clock_down gate_rise logic_rise gate_fall logic_fall gate_hold logic_hold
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
    let delay_rise_gate = delay_rise_gate + (gate_rise - clock_up) * 1e12 / 3
    let delay_rise_logic = delay_rise_logic + (logic_rise - clock_up) * 1e12 / 3
    let delay_fall_gate = delay_fall_gate + (gate_fall - clock_down) * 1e12 / 3
    let delay_fall_logic = delay_fall_logic + (logic_fall - clock_down) * 1e12 / 3
  end
  let edge = edge + 1
end

let gate_valid = bad
let logic_valid = bad
let c_valid = bad
meas tran c_valid when v(clk_src)=$&vh rise=8
meas tran gate_valid when v(valid_gate)=$&vh rise=1
meas tran logic_valid when v(valid_logic)=$&vh rise=1
foreach name c_valid gate_valid logic_valid
  if $name = bad
    echo measure $name failed
    let failed = failed + 1
  end
end
let delay_valid_gate = (gate_valid - c_valid) * 1e12
let delay_valid_logic = (logic_valid - c_valid) * 1e12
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
