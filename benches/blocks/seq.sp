* ============================================================================
* seq.sp  sequencer gate netlist at transistor level
* ============================================================================

.include ../../build/seq/ermsha_seq.sp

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

* A 0.5 ns step limit moves the delays by about 1 ps against 0.1 ns, at a
* third of the CPU (ss_hot).
.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(amp) v(valid)
.tran 0.1n 2000n 0 0.5n

.control
run

* Thresholds at 10 and 50 % of the supply
let vh  = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]

* Edges after the reset release
* Each measure starts at the sentinel, because a measure that finds no
* crossing leaves its vector as it was.
let bad = -1e9
foreach name clock_rise3 clock_rise4 clock_rise5 clock_rise6 clock_rise7 clock_rise8 clock_rise9 amp_rise1 amp_fall1 amp_rise2 amp_fall2 amp_rise3 amp_fall3 amp_rise4 valid_rise amp_reset valid_reset valid_early
  let $name = bad
end
meas tran clock_rise3  when v(clk)=$&vh rise=3
meas tran clock_rise4  when v(clk)=$&vh rise=4
meas tran clock_rise5  when v(clk)=$&vh rise=5
meas tran clock_rise6  when v(clk)=$&vh rise=6
meas tran clock_rise7  when v(clk)=$&vh rise=7
meas tran clock_rise8  when v(clk)=$&vh rise=8
meas tran clock_rise9  when v(clk)=$&vh rise=9
meas tran amp_rise1    when v(amp)=$&vh rise=1
meas tran amp_fall1    when v(amp)=$&vh fall=1
meas tran amp_rise2    when v(amp)=$&vh rise=2
meas tran amp_fall2    when v(amp)=$&vh fall=2
meas tran amp_rise3    when v(amp)=$&vh rise=3
meas tran amp_fall3    when v(amp)=$&vh fall=3
meas tran amp_rise4    when v(amp)=$&vh rise=4
meas tran valid_rise   when v(valid)=$&vh rise=1

* Levels in reset and before the fourth amp rise
meas tran amp_reset    max v(amp)   from=10n to=299n
meas tran valid_reset  max v(valid) from=10n to=299n
* The window is left out without a fourth amp rise, because ngspice gives 0
* for a window that ends before it starts.
if amp_rise4 gt 310n
  let valid_end = amp_rise4 - 2n
  meas tran valid_early  max v(valid) from=300n to=$&valid_end
end

* Missing measures
let missing = 0
foreach name clock_rise3 clock_rise4 clock_rise5 clock_rise6 clock_rise7 clock_rise8 clock_rise9 amp_rise1 amp_fall1 amp_rise2 amp_fall2 amp_rise3 amp_fall3 amp_rise4 valid_rise amp_reset valid_reset valid_early
  if $name = bad
    echo no result for $name
    let missing = missing + 1
  end
end

* Delays in ns
let clk_to_amp1  = (amp_rise1 - clock_rise3) * 1e9
let clk_to_amp2  = (amp_fall1 - clock_rise4) * 1e9
let clk_to_amp3  = (amp_rise2 - clock_rise5) * 1e9
let clk_to_amp4  = (amp_fall2 - clock_rise6) * 1e9
let clk_to_amp5  = (amp_rise3 - clock_rise7) * 1e9
let clk_to_amp6  = (amp_fall3 - clock_rise8) * 1e9
let clk_to_amp7  = (amp_rise4 - clock_rise9) * 1e9
let amp_to_valid = (valid_rise - amp_rise4) * 1e9
let clk_to_amp_min = min(clk_to_amp1, min(clk_to_amp2, min(clk_to_amp3, min(clk_to_amp4, min(clk_to_amp5, min(clk_to_amp6, clk_to_amp7))))))
let clk_to_amp_max = max(clk_to_amp1, max(clk_to_amp2, max(clk_to_amp3, max(clk_to_amp4, max(clk_to_amp5, max(clk_to_amp6, clk_to_amp7))))))

* Checks
* amp toggles within 0 to 2 ns of every clock rise from the third, and
* valid rises within 1 ns of the fourth amp rise.
let failures = missing
foreach delay clk_to_amp1 clk_to_amp2 clk_to_amp3 clk_to_amp4 clk_to_amp5 clk_to_amp6 clk_to_amp7
  let failures = failures + (($delay le 0) or ($delay ge 2))
end
let failures = failures + (abs(amp_to_valid) ge 1)
let failures = failures + (amp_reset ge vlo) + (valid_reset ge vlo) + (valid_early ge vlo)

* Figures
if missing = 0
  print clk_to_amp1 clk_to_amp2 clk_to_amp3 clk_to_amp4 clk_to_amp5 clk_to_amp6 clk_to_amp7
  print clk_to_amp_min clk_to_amp_max amp_to_valid amp_reset valid_reset valid_early
end
print failures
.endc
.end
