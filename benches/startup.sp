* startup: a 2 fC hit 10 us after power-up and after EN rises
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=2f leak=0
.include channel.inc
.param tq=10.01u ten=10n
.csparam qfc={q*1e15} vddv={vdd} tqv={tq} tenv={ten}
.save v(xch.out2) v(hit)

.control
set num_threads=1
let vh = vddv/2
let tq0 = tqv - 1u
let tq1 = tqv + 0.5u
let tb = tqv - 0.2u

* power-up from every node at 0 V
tran 2n 10.6u 0 5n uic
meas tran hpre_p max v(hit) from=$&tq0 to=$&tqv
meas tran hpost_p max v(hit) from=$&tqv to=$&tq1
meas tran base_p avg v(xch.out2) from=$&tb to=$&tqv
meas tran vmin_p min v(xch.out2) from=$&tqv to=$&tq1
let dev_p = abs(v(xch.out2) - base_p)
meas tran tset_p when dev_p=2m cross=last from=0 to=$&tb
let power_settle_us = tset_p*1e6
let n = 0
let k = 1
while k lt 20
  let tr_p = -1
  meas tran tr_p when v(hit)=$&vh rise=$&k to=$&tq0
  if tr_p lt 0
    break
  end
  let n = k
  let k = k + 1
end
let power_hit_edges = n
print power_settle_us power_hit_edges
if (hpre_p lt vh) & (hpost_p gt vh)
  let power_mv_fc = (base_p - vmin_p)*1e3/qfc
  print power_mv_fc
else
  echo "startup: after power-up HIT was not low before the charge or did not fire; power_mv_fc not printed"
end

* EN low through the operating point, rising at ten
alterparam enlow=0
reset
tran 2n 10.6u 0 5n
meas tran hpre_e max v(hit) from=$&tq0 to=$&tqv
meas tran hpost_e max v(hit) from=$&tqv to=$&tq1
meas tran base_e avg v(xch.out2) from=$&tb to=$&tqv
meas tran vmin_e min v(xch.out2) from=$&tqv to=$&tq1
let dev_e = abs(v(xch.out2) - base_e)
meas tran tset_e when dev_e=2m cross=last from=$&tenv to=$&tb
let enable_settle_us = (tset_e - tenv)*1e6
let n = 0
let k = 1
while k lt 20
  let tr_e = -1
  meas tran tr_e when v(hit)=$&vh rise=$&k to=$&tq0
  if tr_e lt 0
    break
  end
  let n = k
  let k = k + 1
end
let enable_hit_edges = n
print enable_settle_us enable_hit_edges
if (hpre_e lt vh) & (hpost_e gt vh)
  let enable_mv_fc = (base_e - vmin_e)*1e3/qfc
  print enable_mv_fc
else
  echo "startup: after EN rose HIT was not low before the charge or did not fire; enable_mv_fc not printed"
end
.endc
.end
