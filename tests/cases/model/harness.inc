* harness of the test deck
.include listed.sp
.include unlisted.sp
vsup vdd 0 1.2
