* offset: firing charge for a nominal 2000-electron threshold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=2f leak=0
.include channel.inc
.csparam vddv={vdd} qfc={q*1e15} vthn={vref-vthr} vrefn={vref}
.save v(xch.out2) v(hit) v(vref) v(vth)

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
meas tran base avg v(xch.out2) from=0.8u to=0.99u
meas tran vmin min v(xch.out2) from=1u to=1.6u
meas tran vrefdc avg v(vref) from=0.8u to=0.99u
let gain_mv_fc = (base - vmin)*1e3/qfc
let gain_off_mv = (base - vrefdc)*1e3
print gain_mv_fc gain_off_mv
* carry the numbers across plots as variables
set gain_s = "$&gain_mv_fc"
set base_s = "$&base"
let vh = vddv/2
set vh_s = "$&vh"

* rough trip: VTH held at OUT2 - 16 mV, then ramped at 2 mV/us to OUT2 + 16 mV
alterparam q = 0
reset
let a = $base_s - 0.016
let b = $base_s + 0.016
set a_s = "$&a"
set b_s = "$&b"
alter @vvth[pwl] = [ 0 $a_s 0.3u $a_s 16.3u $b_s ]
tran 10n 16.3u 0 100n
let vc = -1
meas tran hlow max v(hit) from=0 to=0.3u
meas tran vc find v(vth) when v(hit)=$vh_s rise=1
if (hlow lt $vh_s) & (vc gt 0)
  * The ramp fires HIT up to 0.4 mV past the trip, since HIT takes 20 us to rise 0.02 mV past
  * it. So the trip is read from a DC sweep of a few points under the crossing, on the 0.2 mV
  * grid from OUT2 - 16.5 mV of the full sweeps that this replaces, and thr_e is unchanged.
  let g = $base_s - 16.5m
  let n1 = floor((vc - 0.9m - g)/0.2m)
  let n2 = ceil((vc + 0.05m - g)/0.2m)
  let c1 = g + n1*0.2m
  let c2 = g + n2*0.2m
  set c1_s = "$&c1"
  set c2_s = "$&c2"
  set g_s = "$&g"
  set n1_s = "$&n1"
  dc vvth $c1_s $c2_s 0.2m
  let vtrip = -1
  meas dc vtrip when v(hit)=$vh_s rise=1
  let hfirst = v(hit)[0]

  * a sweep that starts high or misses: once more from 2 mV lower
  if (vtrip lt 0) | (hfirst gt $vh_s)
    let c1 = $g_s + ($n1_s - 10)*0.2m
    set c1_s = "$&c1"
    dc vvth $c1_s $c2_s 0.2m
    let vtrip = -1
    meas dc vtrip when v(hit)=$vh_s rise=1
  end
  if (vtrip gt 0) & ($gain_s gt 1)
    let thr_mv = (vtrip - vthn)*1e3
    let disc_off_mv = (vtrip - $base_s)*1e3
    let thr_e = thr_mv/$gain_s*1e-15/1.602177e-19
    print thr_mv disc_off_mv thr_e
  else
    echo "offset: no trip in the fine sweep, or no charge gain; thr_e not printed"
  end
else
  echo "offset: HIT high before the ramp, or never rose up to OUT2 + 16 mV; thr_e not printed"
end
.endc
.end
