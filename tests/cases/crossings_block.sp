* ============================================================================
* crossings_block.sp  small block deck for the crossing parser
* ============================================================================

* Corner
.param vdd=1.20
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

vsup  vdd  0  {vdd}
rload vdd  0  1k

.control
op
let supply_ua = -i(vsup) * 1e6
foreach target 0.43 0.88
  echo "out $target V: supply $&supply_ua uA"
end
if supply_ua > 2000
  echo "error: supply above 2 mA"
end
let ron = 1k
print ron
.endc
.end
