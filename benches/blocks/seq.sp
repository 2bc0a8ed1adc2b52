* ============================================================================
* seq.sp  sequencer gate netlist at transistor level
* ============================================================================
* Run from a folder build/work/<name>, which the include paths assume, after
* make seq. The other corners rewrite the corner lines.

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../build/seq/ermsha_seq.sp

* Device under test
xdut  clk  rst_n  amp  valid  vdd  0  ermsha_seq

* Supply, 5 MHz clock and reset
* Reset is asserted from t = 0 because the operating point leaves the
* flip-flops undefined without it.
vsup  vdd      0      {vdd}
vclk  clk_src  0      pulse(0 {vdd} 50n 0.5n 0.5n 99.5n 200n)
rclk  clk_src  clk    100
vrst  rst_n    0      pwl(0 0 300n 0 300.5n {vdd})

* Loads
camp    amp    0  20f
cvalid  valid  0  20f

.option method=gear reltol=1e-4
.tran 0.1n 2000n

.control
run

* Thresholds at 10 and 50 % of the supply
let vh  = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]

* Clock rises 3 to 10 fall after the reset release at 300 ns
let bad = -1e9
foreach name c3 c4 c5 c6 c7 c8 c9 a1 f1 a2 f2 a3 f3 a4 t_valid amp_reset valid_early
  let $name = bad
end
meas tran c3  when v(clk)=$&vh rise=3
meas tran c4  when v(clk)=$&vh rise=4
meas tran c5  when v(clk)=$&vh rise=5
meas tran c6  when v(clk)=$&vh rise=6
meas tran c7  when v(clk)=$&vh rise=7
meas tran c8  when v(clk)=$&vh rise=8
meas tran c9  when v(clk)=$&vh rise=9
meas tran a1  when v(amp)=$&vh rise=1
meas tran f1  when v(amp)=$&vh fall=1
meas tran a2  when v(amp)=$&vh rise=2
meas tran f2  when v(amp)=$&vh fall=2
meas tran a3  when v(amp)=$&vh rise=3
meas tran f3  when v(amp)=$&vh fall=3
meas tran a4  when v(amp)=$&vh rise=4
meas tran t_valid  when v(valid)=$&vh rise=1
meas tran amp_reset    max v(amp)   from=10n to=299n
let valid_end = a4 - 2n
meas tran valid_early  max v(valid) from=10n to=$&valid_end

let failed = 0
foreach name c3 c4 c5 c6 c7 c8 c9 a1 f1 a2 f2 a3 f3 a4 t_valid amp_reset valid_early
  if $name = bad
    echo measure $name failed
    let failed = failed + 1
  end
end

* amp toggles on every clock rise after reset, valid with the fourth amp rise
let q_a1 = (a1 - c3) * 1e9
let q_f1 = (f1 - c4) * 1e9
let q_a2 = (a2 - c5) * 1e9
let q_f2 = (f2 - c6) * 1e9
let q_a3 = (a3 - c7) * 1e9
let q_f3 = (f3 - c8) * 1e9
let q_a4 = (a4 - c9) * 1e9
let q_valid = (t_valid - a4) * 1e9
let clk_to_amp_max = max(q_a1, max(q_f1, max(q_a2, max(q_f2, max(q_a3, max(q_f3, q_a4))))))
let clk_to_amp_min = min(q_a1, min(q_f1, min(q_a2, min(q_f2, min(q_a3, min(q_f3, q_a4))))))
let pass = (failed eq 0) and (clk_to_amp_min gt 0) and (clk_to_amp_max lt 2) and (abs(q_valid) lt 1) and (amp_reset lt vlo) and (valid_early lt vlo)

echo
echo results
print q_a1 q_f1 q_a2 q_f2 q_a3 q_f3 q_a4 q_valid
print clk_to_amp_min clk_to_amp_max amp_reset valid_early failed pass
rusage time
.endc
.end
