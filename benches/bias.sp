* bias: nA branches with and without the pin shunts
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include blocks.inc

* test current into the summing node: the loop holds x, so it all flows
* through Mfb2 and Rfb2 is the change of OUT2 - x over the change of the current
itest 0 xch.xgain.x dc 0

.control
set num_threads=1
alter itest dc = 1e-9
op
let d_a = v(xch.out2) - v(xch.xgain.x)
let irep_na = abs(i(vvref))*1e9
print irep_na
set d_a_s = "$&d_a"
alter itest dc = -1e-9
op
let d_b = v(xch.out2) - v(xch.xgain.x)
let rfb2_mohm = (d_b - $d_a_s)/2e-9*1e-6
print rfb2_mohm
set rfb2_s = "$&rfb2_mohm"

* the same with the pin shunts removed
alterparam rshunt=1e15
reset
alter itest dc = 1e-9
op
let d_a = v(xch.out2) - v(xch.xgain.x)
let irep_noshunt_na = abs(i(vvref))*1e9
print irep_noshunt_na
set d_a_s = "$&d_a"
alter itest dc = -1e-9
op
let d_b = v(xch.out2) - v(xch.xgain.x)
let rfb2_noshunt_mohm = (d_b - $d_a_s)/2e-9*1e-6
let rfb2_shunt_pct = abs($rfb2_s/rfb2_noshunt_mohm - 1)*100
print rfb2_noshunt_mohm rfb2_shunt_pct
.endc
.end
