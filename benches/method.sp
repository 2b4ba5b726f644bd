* method: oscillation figure under trap and gear
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=30f leak=20n
.include channel.inc
.csparam vddv={vdd}
.save v(xch.out2) v(hit)

.control
set num_threads=1
let vh = vddv/2
let osc = vector(2)
let ok = vector(2)
let k = 0
foreach m trap gear
  option method=$m
  tran 1n 11.2u 0 5n
  let th = -1
  meas tran th when v(hit)=$&vh rise=1 td=1u
  if th gt 1u
    let t8 = th + 8u
    let t10 = th + 10u
    meas tran omax max v(xch.out2) from=$&t8 to=$&t10
    meas tran omin min v(xch.out2) from=$&t8 to=$&t10
    let osc[k] = (omax - omin)*1e3
    let ok[k] = 1
  end
  let k = k + 1
end
if (ok[0] eq 1) & (ok[1] eq 1)
  let osc_trap_mv = osc[0]
  let osc_gear_mv = osc[1]
  let osc_diff_mv = abs(osc[0] - osc[1])
  print osc_trap_mv osc_gear_mv osc_diff_mv
else
  echo "method: no hit in one of the runs; figures not printed"
end
.endc
.end
