* ============================================================================
* caps.sp  summing-node capacitances of the network
* ============================================================================
* The network at its amplify levels, every port held by a source. The current
* of each source at 1 MHz gives the capacitance from sp to its port. The
* opamp's gate is left out, because its input capacitance at 1 MHz with the
* folding node moving is no charge that amplify keeps. The command sets cc_w
* and cc_l from the opamp's netlist.

.param cc_w=70u cc_l=70u

vsup   vdd    0      {vdd}
xnet   tp  tn  sp  sn  outp  outn  vx  phr  phrb  0  ermsha_amp_net

vsp    sp     0      dc {0.217*vdd}  ac 1
vsn    sn     0      dc {0.217*vdd}
vvx    vx     0      dc {0.217*vdd}
vtp    tp     0      dc 0
vtn    tn     0      dc 0
voutp  outp   0      dc 0.66
voutn  outn   0      dc 0.66
vphr   phr    0      dc 0
vphrb  phrb   0      dc {vdd}

* Second copy in reset, its outputs at the reset level, for the divider
* betar in small signal
xrst   0  0  sr  sn2  orp  orn  vx  vdd  0  0  ermsha_amp_net
vorp   orp    0      dc {0.217*vdd}  ac 1
vorn   orn    0      dc {0.217*vdd}

* Compensation capacitor of one opamp, for the noise estimate
xcc    cca    0      cap_cmim  w={cc_w}  l={cc_l}
vcc    cca    0      dc 0  ac 1

.control
set numdgt=10
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_sum = abs(imag(i(vsp))) / w
let c_s = abs(imag(i(vtp))) / w
let c_f = abs(imag(i(voutp))) / w
let c_x = abs(imag(i(voutn))) / w
let c_c = abs(imag(i(vcc))) / w
echo "cap_sum = $&c_sum"
echo "cap_s = $&c_s"
echo "cap_f = $&c_f"
echo "cap_x = $&c_x"
echo "cap_c = $&c_c"
ac lin 1 1k 1k
let ratio = real(v(sr))
echo "reset_betar = $&ratio"
.endc
.end
