* ============================================================================
* power.sp  supply power over four samples after four
* ============================================================================

.param tramp=100n trst=250n tclk=200n
.param vcm=0.40 vpk=0.10 fin=1.1328125meg
.include harness.inc

vinp   inp_src  0  sin({vcm} {vpk} {fin})
vinn   inn_src  0  sin({vcm} {-vpk} {fin})

.option method=gear reltol=1e-4
.save v(vdd) i(vsup)
.tran 1n {(1.5 + 2*8)*tclk} 0 4n

.control
run
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=1900n to=3500n
let power_mw = pavg * 1000
print power_mw
.endc
.end
