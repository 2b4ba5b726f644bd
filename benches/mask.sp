* mask: HIT held low by MASK, and MASK's own disturbance of OUT2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=30f leak=0
.param rtoggle=1e12
.include channel.inc
.csparam vddv={vdd} qhit={q}

* MASK driven hard for the toggle run: high from 1 to 2 us, 5 ns edges
vtoggle mask_t 0 pulse(0 {vdd} 1u 5n 5n 1u 10u)
rtoggle mask_t mask {rtoggle}
.save v(hit) v(xch.out2) v(mask)

.control
set num_threads=1
let vh = vddv/2

* the charge with MASK high through the pin's 10 kOhm: count HIT's rising edges
alterparam mask = 1
reset
tran 0.5n 2u 0 1n
meas tran mask_lvl avg v(mask) from=0.5u to=0.99u
let n = 0
let k = 1
while k lt 20
  let tr = -1
  meas tran tr when v(hit)=$&vh rise=$&k td=0.5u
  if tr lt 0.5u
    break
  end
  let n = k
  let k = k + 1
end
meas tran hmax max v(hit) from=0.5u to=2u
let mask_edges = n
let mask_hit_max_mv = hmax*1e3
print mask_lvl mask_edges mask_hit_max_mv

* the same charge unmasked must fire, or the count above proves nothing
alterparam mask = 0
reset
tran 0.5n 2u 0 1n
meas tran hpost max v(hit) from=1u to=2u
let unmasked_hit = hpost gt vh
print unmasked_hit

* no charge, MASK toggled: OUT2's largest distance from its baseline
alterparam q = 0
alterparam rtoggle = 10
reset
tran 0.5n 3u 0 1n
meas tran base avg v(xch.out2) from=0.6u to=0.99u
meas tran omax max v(xch.out2) from=1u to=3u
meas tran omin min v(xch.out2) from=1u to=3u
meas tran hq max v(hit) from=0.5u to=3u
let up = (omax - base)*1e3
let down = (base - omin)*1e3
let mask_out2_mv = up
if down gt up
  let mask_out2_mv = down
end
let toggle_hit_max_mv = hq*1e3
print mask_out2_mv toggle_hit_max_mv
.endc
.end
