* offset: firing charge for a nominal 2000-electron threshold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=2f leak=0
.include channel.inc
.csparam vddv={vdd} qfc={q*1e15} vthn={vref-vthr} vrefn={vref}
.save v(xch.out2) v(hit) v(vref)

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
let a = base - 0.016
let b = base + 0.016
set a_s = "$&a"
set b_s = "$&b"
* a coarse DC sweep of VTH upward, then a fine one around its trip point (the
* channel's DC operating points are slow, so few points)
dc vvth $a_s $b_s 2m
let vh = vddv/2
let vc = -1
meas dc vc when v(hit)=$&vh rise=1
if vc gt 0
  let c1 = vc - 1.5m
  let c2 = vc + 1.5m
  set c1_s = "$&c1"
  set c2_s = "$&c2"
  dc vvth $c1_s $c2_s 0.2m
  let vh = vddv/2
  let vtrip = -1
  meas dc vtrip when v(hit)=$&vh rise=1
  if (vtrip gt 0) & ($gain_s gt 1)
    let thr_mv = (vtrip - vthn)*1e3
    let disc_off_mv = (vtrip - $base_s)*1e3
    let thr_e = thr_mv/$gain_s*1e-15/1.602177e-19
    print thr_mv disc_off_mv thr_e
  else
    echo "offset: no trip in the fine sweep, or no charge gain; thr_e not printed"
  end
else
  echo "offset: HIT never rose in the coarse sweep (OUT2 +- 16 mV); thr_e not printed"
end
.endc
.end
