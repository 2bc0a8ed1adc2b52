* ============================================================================
* power.sp  supply power over four samples after four
* ============================================================================

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40 vpk=0.10 fin=1.1328125meg
.include harness.inc
.include ../build/seq/ermsha_seq.sp

vinp   inp_src  0  sin({vcm} {vpk} {fin})
vinn   inn_src  0  sin({vcm} {-vpk} {fin})

.option method=gear reltol=1e-4
.save v(vdd) i(vsup) v(hold)
.tran 1n {(1.5 + 2*8)*tclk} 0 4n

.control
run
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=1900n to=3500n
let power_mw = pavg * 1000
print power_mw

* Hold falls in the same window
let high   = v(hold) gt 0.5 * vecmax(v(vdd))
let last   = length(high) - 1
let fallen = high[0,last-1] * (1 - high[1,last])
let later  = time[1,last]
let window = (later gt 1900n) and (later le 3500n)
let hold_falls = floor(mean(fallen * window) * last + 0.5)
print hold_falls
.endc
.end
