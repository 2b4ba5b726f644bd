* tdac: static threshold of the discriminator against the trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include sensor.inc
.include ../netlists/lintrel_disc.sp
.include ../netlists/lintrel_tdac.sp
.csparam vddv={vdd} vrefv={vref}

* the sensor node of sensor.inc has no DC path on a block bench
rin in 0 1g

* OUT2 held at VREF
rout2 vref_s out2 10k

* VTH ramps upward through the trip: held 5 us at vlow, then 100 uV/us for 80 us; the
* bench rewrites the ramp for each code (sensor.inc's own VTH source is left unused)
.param vlow={vref-50m}
vramp ramp_s 0 pwl(0 {vlow} 5u {vlow} 85u {vlow+8m})
rramp ramp_s vthr 10k
cramp vthr 0 1p

xdisc out2 vthr hit ibdisc tra trb mask en vdd 0 lintrel_disc
xtdac trim4 trim3 trim2 trim1 trim0 itrim tra trb en vdd 0 lintrel_tdac
.save v(hit) v(ramp_s)

.control
set num_threads=1
let vh = vddv/2
set vh_s = "$&vh"
set vref_s = "$&vrefv"
set failed = 0
set prev = 0
set trip0 = 0
set smin = 1e9
set smax = -1e9
set smin_code = -1

* The trip has about 3 mV of hysteresis and its DC sweeps jumped branches at random
* under the HSPICE-compatible mode, so each code's trip is found by a slow ramp in time,
* started 6 mV under the trip that the codes before predict.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * set the TRIM pins
  let k = $c
  let t4 = floor(k/16)
  let t3 = floor(k/8) - 2*floor(k/16)
  let t2 = floor(k/4) - 2*floor(k/8)
  let t1 = floor(k/2) - 2*floor(k/4)
  let t0 = k - 2*floor(k/2)
  let v4 = t4*vddv
  let v3 = t3*vddv
  let v2 = t2*vddv
  let v1 = t1*vddv
  let v0 = t0*vddv
  alter vtrim4 dc = $&v4
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0

  * a ramp of 8 mV around the predicted trip, or of 100 mV from VREF - 50 mV
  set found = 0
  set tries = 0
  if $c > 0
    let lsb = 0.9
    if $c > 1
      let lsb = ($prev - $trip0)/($c - 1)
    end
    let a = $vref_s + ($prev + lsb)*1e-3 - 6m
    let span = 8m
    set tries = 1
  else
    let a = $vref_s - 50m
    let span = 100m
  end
  while $tries < 3
    let b = a + span
    set a_s = "$&a"
    set b_s = "$&b"
    alter @vramp[pwl] = [ 0 $a_s 5u $a_s 85u $b_s ]
    tran 0.2u 85u 0 0.5u
    let vt = -1
    let th = -1
    meas tran th when v(hit)=$vh_s rise=1
    let low = v(hit)[0]
    if (th gt 6u) & (low lt $vh_s)
      let vt = a + span*(th - 5u)/80u
      * found within the wide ramp: ramp again more slowly from 6 mV under it
      if span gt 10m
        let a = vt - 6m
        let span = 8m
      else
        set found = 1
        set tries = 3
      end
    else
      let a = $vref_s - 50m
      let span = 100m
    end
    set tries = $tries + 1
  end
  if $found = 0
    echo "tdac: code $c: no upward trip of HIT found within VREF +- 50 mV"
    set failed = 1
  end

  * the step from the code below
  if $failed = 0
    let trip = (vt - $vref_s)*1e3
    set trip$c = "$&trip"
    echo "tdac: code $c trip $&trip mV"
    if $c > 0
      let step = trip - $prev
      if step lt $smin
        set smin = "$&step"
        set smin_code = $c
      end
      if step gt $smax
        set smax = "$&step"
      end
    end
    set prev = "$&trip"
  end
  destroy all
end

if $failed = 0
  let lsb_mv = ($trip31 - $trip0)/31
  let range_lo_mv = abs($trip0 - $trip16)
  let range_hi_mv = abs($trip31 - $trip16)
  echo "step_min_mv = $smin"
  echo "step_max_mv = $smax"
  echo "step_min_code = $smin_code"
  echo "lsb_mv = $&lsb_mv"
  echo "range_lo_mv = $&range_lo_mv"
  echo "range_hi_mv = $&range_hi_mv"
  echo "trip16_mv = $trip16"
else
  echo "tdac: a trip was not found; no figures printed"
end
.endc
.end
