* kickback: OUT2 with the discriminator firing and held quiet
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=1f leak=0
.param vthr_quiet=0.5
.include channel.inc
.csparam qfc={q*1e15} vddv={vdd} vquiet={vthr_quiet}
.save v(xch.out2) v(hit)

.control
set num_threads=1
let vh = vddv/2
set qfc_s = "$&qfc"
set vh_s = "$&vh"

* firing: the nominal threshold
tran 0.5n 1.6u 0 1n
meas tran base_fire avg v(xch.out2) from=0.8u to=0.99u
meas tran vmin_fire min v(xch.out2) from=1u to=1.6u
meas tran hpre_fire max v(hit) from=0.5u to=0.99u
meas tran hpost_fire max v(hit) from=1u to=1.6u
let peak = base_fire - vmin_fire
let lvl = base_fire - 0.9*peak
let t90_fire = -1
meas tran t90_fire when v(xch.out2)=$&lvl fall=1 td=1u
let hit_fire = (hpost_fire gt $vh_s) & (hpre_fire lt $vh_s)
let gain_fire_mv_fc = peak*1e3/$qfc_s
let rise_fire_ns = (t90_fire - 1u)*1e9
print hit_fire gain_fire_mv_fc rise_fire_ns
set hit_fire_s = "$&hit_fire"
set gain_fire_s = "$&gain_fire_mv_fc"
set rise_fire_s = "$&rise_fire_ns"

* quiet: the threshold out of reach, same sample
alterparam vthr = $&vquiet
reset
tran 0.5n 1.6u 0 1n
meas tran base_quiet avg v(xch.out2) from=0.8u to=0.99u
meas tran vmin_quiet min v(xch.out2) from=1u to=1.6u
meas tran hpost_quiet max v(hit) from=0.5u to=1.6u
let peak = base_quiet - vmin_quiet
let lvl = base_quiet - 0.9*peak
let t90_quiet = -1
meas tran t90_quiet when v(xch.out2)=$&lvl fall=1 td=1u
let hit_quiet = hpost_quiet gt $vh_s
let gain_quiet_mv_fc = peak*1e3/$qfc_s
let rise_quiet_ns = (t90_quiet - 1u)*1e9
print hit_quiet gain_quiet_mv_fc rise_quiet_ns

* differences, only when HIT fired once and stayed quiet once and both rises were found
if ($hit_fire_s eq 1) & (hit_quiet eq 0) & ($rise_fire_s gt 0) & (rise_quiet_ns gt 0) & (gain_quiet_mv_fc gt 1)
  let rise_diff_ns = abs($rise_fire_s - rise_quiet_ns)
  let gain_diff_pct = abs($gain_fire_s - gain_quiet_mv_fc)/gain_quiet_mv_fc*100
  print rise_diff_ns gain_diff_pct
else
  echo "kickback: HIT did not fire once and stay quiet once, or OUT2 had no rise; no differences printed"
end
.endc
.end
