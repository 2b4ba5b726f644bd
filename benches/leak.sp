* leak: baseline shift for 0 to 20 nA of leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=2f leak=0
.include channel.inc
.csparam vddv={vdd} qfc={q*1e15}
.save v(xch.out2) v(hit) v(xch.out1)

.control
set num_threads=1
alterparam leak=0
reset
tran 1n 1.5u 0 2n
meas tran base0 avg v(xch.out2) from=0.8u to=0.99u
meas tran out10 avg v(xch.out1) from=0.8u to=0.99u
alterparam leak=20n
reset
tran 1n 1.5u 0 2n
let vh = vddv/2
meas tran base20 avg v(xch.out2) from=0.8u to=0.99u
meas tran out120 avg v(xch.out1) from=0.8u to=0.99u
meas tran vmin min v(xch.out2) from=1u to=1.5u
meas tran hpre max v(hit) from=0.5u to=0.99u
meas tran hpost max v(hit) from=1u to=1.5u
let out1_shift_mv = abs(out120 - tran1.out10)*1e3
print out1_shift_mv
if (hpost gt vh) & (hpre lt vh)
  let shift_mv = abs(base20 - tran1.base0)*1e3
  let gain_leak_mv_fc = (base20 - vmin)*1e3/qfc
  print shift_mv gain_leak_mv_fc
else
  echo "leak: the 2 fC hit at 20 nA did not fire HIT (dead channel); shift_mv not printed"
end
.endc
.end
