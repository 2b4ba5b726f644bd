* pulse: rise, charge gain and hit at OUT2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=4f leak=0
.include channel.inc
.csparam qfc={q*1e15} vddv={vdd}
.save v(xch.out1) v(xch.outsf) v(xch.out2) v(hit)

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
* the waveform first: the figure 'hit' below is a vector of its own
wrdata pulse_wave.txt v(xch.out1) v(xch.outsf) v(xch.out2) v(hit)
let vh = vddv/2
meas tran base avg v(xch.out2) from=0.8u to=0.99u
meas tran base1 avg v(xch.out1) from=0.8u to=0.99u
meas tran vmin min v(xch.out2) from=1u to=1.6u
meas tran vmax1 max v(xch.out1) from=1u to=1.6u
meas tran hpre max v(hit) from=0.5u to=0.99u
meas tran hpost max v(hit) from=1u to=1.6u
let peak = base - vmin
let peak_mv = peak*1e3
let out1_peak_mv = (vmax1 - base1)*1e3
let hit = (hpost gt vh) & (hpre lt vh)
print hit peak_mv out1_peak_mv
if peak gt 1e-3
  let gain_mv_fc = peak_mv/qfc
  print gain_mv_fc
  let lvl = base - 0.9*peak
  let t90 = -1
  meas tran t90 when v(xch.out2)=$&lvl fall=1 td=1u
  if t90 gt 1u
    let rise_ns = (t90 - 1u)*1e9
    print rise_ns
  else
    echo "pulse: OUT2 never reached 90% of its excursion; rise_ns not printed"
  end
else
  echo "pulse: no excursion at OUT2 (dead channel); gain_mv_fc and rise_ns not printed"
end
.endc
.end
