* offset: the charge at which this channel fires for a nominal 2000-electron threshold
*
* One mismatch sample a run (signoff seeds it). With VTH at its nominal
* VREF - 36.5 mV, the channel fires when OUT2 falls below VTH plus the
* discriminator's offset; OUT2 rests at VREF plus the gain stage's offset. A DC
* sweep of the VTH source upward through OUT2's rest level (2 mV steps over
* +-16 mV, then 0.2 mV steps around the trip) finds VTH*, where HIT rises with
* OUT2 at rest: the excursion that fires this sample is VTH* - VTH
* (both offsets included). The charge gain of this sample comes from a {q}
* (2 fC) pulse in the same deck.
*   thr_e        (VTH* - VTH) / charge gain, electrons (nominal 2000)
*   thr_mv       VTH* - VTH, mV (nominal 36.5)
*   gain_off_mv  OUT2 at rest less VREF, mV
*   disc_off_mv  VTH* less OUT2 at rest, mV (the discriminator's input offset)
*   gain_mv_fc   this sample's charge gain, mV/fC
* Row: thr_sigma (sigma over 100 samples).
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
