* bias: nA branches with and without the pin shunts
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc

.control
set num_threads=1
op
let irep_na = abs(i(vvref))*1e9
let rfb2_mohm = 1e-6/@m.xch.xgain.xmfb2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ktail_na = abs(@m.xch.xcsa.xm_kt.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
print irep_na rfb2_mohm ktail_na
set irep_s = "$&irep_na"
set rfb2_s = "$&rfb2_mohm"
set ktail_s = "$&ktail_na"
alterparam rshunt=1e15
reset
op
let irep_noshunt_na = abs(i(vvref))*1e9
let rfb2_noshunt_mohm = 1e-6/@m.xch.xgain.xmfb2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ktail_noshunt_na = abs(@m.xch.xcsa.xm_kt.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let rfb2_shunt_pct = abs($rfb2_s/rfb2_noshunt_mohm - 1)*100
let ktail_shunt_pct = abs($ktail_s/ktail_noshunt_na - 1)*100
print irep_noshunt_na rfb2_noshunt_mohm ktail_noshunt_na rfb2_shunt_pct ktail_shunt_pct
.endc
.end
