* recovery: baseline after a large hit with leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=30f leak=20n
.include channel.inc
.param tq=2u qcal=2f tcal=0.3u
iqcal in 0 pulse(0 {qcal/1n} {tcal} 10p 10p 0.99n 1)
.csparam vddv={vdd} tqv={tq} qcalfc={qcal*1e15}
.save v(xch.out2) v(hit)

.control
set num_threads=1
tran 1n 12.2u 0 5n
wrdata recovery_wave.txt v(xch.out2) v(hit)
let vh = vddv/2
meas tran cbase avg v(xch.out2) from=0.2u to=0.29u
meas tran cmin min v(xch.out2) from=0.3u to=0.8u
meas tran base avg v(xch.out2) from=1.8u to=1.99u
meas tran b0 find v(xch.out2) at=1.49u
meas tran b1 find v(xch.out2) at=1.99u
meas tran vmin min v(xch.out2) from=2u to=4u
meas tran hpre max v(hit) from=1.5u to=1.99u
let cal_mv_fc = (cbase - cmin)*1e3/qcalfc
let excursion_mv = (base - vmin)*1e3
let drift_mv = abs(b1 - b0)*1e3
let thit = -1
meas tran thit when v(hit)=$&vh rise=1 td=1.99u
let tfall = -1
meas tran tfall when v(hit)=$&vh fall=1 td=1.99u
print cal_mv_fc excursion_mv drift_mv

* count HIT's rising edges after the large charge
let n = 0
let k = 1
while k lt 50
  let tr = -1
  meas tran tr when v(hit)=$&vh rise=$&k td=1.99u
  if tr lt 1.99u
    break
  end
  let n = k
  let k = k + 1
end
let hit_edges = n
print hit_edges
if (thit gt tqv) & (hpre lt vh) & (excursion_mv gt 36.5) & (cal_mv_fc ge 40)
  if tfall gt thit
    let tot_ns = (tfall - thit)*1e9
    print tot_ns
  end
  let t2u = thit + 2u
  let t8u = thit + 8u
  let t10u = thit + 10u
  meas tran smax max v(xch.out2) from=$&t2u to=$&t10u
  meas tran smin min v(xch.out2) from=$&t2u to=$&t10u
  meas tran omax max v(xch.out2) from=$&t8u to=$&t10u
  meas tran omin min v(xch.out2) from=$&t8u to=$&t10u
  let d1 = abs(smax - base)
  let d2 = abs(smin - base)
  let settle_mv = ((d1 gt d2)*d1 + (d1 le d2)*d2)*1e3
  let osc_mv = (omax - omin)*1e3
  print settle_mv osc_mv
else
  echo "recovery: no hit, no excursion, or a calibration gain under 40 mV/fC (dead or broken channel); settle_mv and osc_mv not printed"
end
.endc
.end
