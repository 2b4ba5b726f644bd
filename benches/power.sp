* power: channel power at rest
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
.csparam vddv={vdd}
.save i(vsup) i(vvref) i(vvth) i(vvkrum) i(ven)

.control
set num_threads=1
tran 1n 2u 0 5n
meas tran isup avg i(vsup) from=1u to=2u
meas tran iref avg i(vvref) from=1u to=2u
meas tran ith avg i(vvth) from=1u to=2u
meas tran ikrum avg i(vvkrum) from=1u to=2u
meas tran ien avg i(ven) from=1u to=2u
let ivdd_ua = abs(isup)*1e6
let ibias_v_na = (abs(iref) + abs(ith) + abs(ikrum) + abs(ien))*1e9
let power_uw = vddv*(abs(isup) + abs(iref) + abs(ith) + abs(ikrum) + abs(ien))*1e6
print ivdd_ua ibias_v_na power_uw
.endc
.end
