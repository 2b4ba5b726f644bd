* scurve: charge-scan threshold against the static trip
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
* The channel starts from its operating point, so CAL and the sensor's charge come at 0.3 us
* and each run stops 0.4 us later.
.param injen=1 qref=2f tcal=0.3u tq=0.3u
.csparam vddv={vdd} vthn={vref-vthr} qreff={qref} tcalv={tcal}

* Cinj: a second injection block with its IN held near the channel's IN
* The channel's own IN cannot be held, so the charge of a CAL step is read here.
xinjm in_m cal calrest injen en vdd 0 lintrel_inj
vinm in_m 0 0.6

* charge through the held IN, 1 V a femtocoulomb
* The deck integrates the current itself: ngspice's first step after each breakpoint is
* backward Euler, and 'meas integ' over the saved current then misses 2 % of a step's charge.
fqm 0 qm vinm 1
cqm qm 0 1f
rqm qm 0 1t
.save v(xch.out2) v(hit) v(cal) v(qm) v(vth)

.control
set num_threads=1
let vh = vddv/2
set vh_s = "$&vh"

* charge gain from the sensor's own pulse
alterparam q = $&qreff
alterparam dcal = 0
reset
tran 0.5n 0.7u 0 1n
meas tran base avg v(xch.out2) from=0.1u to=0.29u
meas tran vmin min v(xch.out2) from=0.3u to=0.7u
let gain_mv_fc = (base - vmin)*1e3/(qreff*1e15)
print gain_mv_fc
set gain_s = "$&gain_mv_fc"
set base_s = "$&base"

* Cinj from a 0.3 V CAL step, no sensor charge
alterparam q = 0
alterparam dcal = 0.3
reset
tran 0.5n 0.7u 0 1n
meas tran qm_pre find v(qm) at=0.25u
meas tran qm_post find v(qm) at=0.6u
meas tran cal_pre avg v(cal) from=0.2u to=0.29u
meas tran cal_post avg v(cal) from=0.5u to=0.6u
let cinj_ff = abs(qm_post - qm_pre)/(cal_pre - cal_post)
print cinj_ff
set cinj_s = "$&cinj_ff"

* rough static trip: VTH held at OUT2 - 16 mV, then ramped at 2 mV/us to OUT2 + 16 mV
alterparam dcal = 0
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
if (hlow gt $vh_s) | (vc lt 0)
  echo "scurve: HIT high before the ramp, or never rose up to OUT2 + 16 mV; nothing printed"
  quit 1
end

* static trip from a short DC sweep under the ramp's crossing, on the offset bench's grid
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
if (vtrip lt 0) | ($gain_s lt 1)
  echo "scurve: no trip in the fine sweep, or no charge gain; nothing printed"
  quit 1
end
let thr_static_e = (vtrip - vthn)*1e3/$gain_s*1e-15/1.602177e-19
print thr_static_e
set qs_s = "$&thr_static_e"

* bracket from the static trip: 640 e wide, 20 e after five halvings
let lo = $qs_s - 100
let hi = $qs_s + 540
set lo_s = "$&lo"
set hi_s = "$&hi"
set runs = 0

* latest HIT rise after CAL over the search
set late_s = "$&tcalv"

* raise the upper end until it fires
set top_ok = 0
repeat 10
  if $top_ok eq 0
    let dv = $hi_s*1.602177e-19/($cinj_s*1e-15)
    alterparam dcal = $&dv
    reset
    tran 0.5n 0.7u 0 1n
    let vh = vddv/2
    meas tran hpre max v(hit) from=0.05u to=0.29u
    meas tran hpost max v(hit) from=0.3u to=0.7u
    let runs = $runs + 1
    set runs = "$&runs"
    if (hpost gt vh) & (hpre lt vh)
      meas tran thit when v(hit)=$vh_s rise=1
      set late_s = "$&thit"
      set top_ok = 1
    else
      let lo = $hi_s
      let hi = $hi_s + 640
      set lo_s = "$&lo"
      set hi_s = "$&hi"
    end
  end
end
if $top_ok eq 0
  echo "scurve: no HIT for $hi_s e injected; thr_dyn_e not printed"
  quit 1
end

* lower the lower end until it stays quiet
set bottom_ok = 0
repeat 6
  if $bottom_ok eq 0
    let dv = $lo_s*1.602177e-19/($cinj_s*1e-15)
    alterparam dcal = $&dv
    reset
    tran 0.5n 0.7u 0 1n
    let vh = vddv/2
    meas tran hpre max v(hit) from=0.05u to=0.29u
    meas tran hpost max v(hit) from=0.3u to=0.7u
    let runs = $runs + 1
    set runs = "$&runs"
    if (hpost gt vh) & (hpre lt vh)
      meas tran thit when v(hit)=$vh_s rise=1
      if thit gt $late_s
        set late_s = "$&thit"
      end
      let hi = $lo_s
      let lo = $lo_s - 640
      set lo_s = "$&lo"
      set hi_s = "$&hi"
    else
      set bottom_ok = 1
    end
  end
end
if $bottom_ok eq 0
  echo "scurve: HIT fires for $lo_s e injected; thr_dyn_e not printed"
  quit 1
end

* bisect on the injected charge
repeat 5
  let mid = ($lo_s + $hi_s)/2
  set mid_s = "$&mid"
  let dv = $mid_s*1.602177e-19/($cinj_s*1e-15)
  alterparam dcal = $&dv
  reset
  tran 0.5n 0.7u 0 1n
  let vh = vddv/2
  meas tran hpre max v(hit) from=0.05u to=0.29u
  meas tran hpost max v(hit) from=0.3u to=0.7u
  let runs = $runs + 1
  set runs = "$&runs"
  if (hpost gt vh) & (hpre lt vh)
    meas tran thit when v(hit)=$vh_s rise=1
    if thit gt $late_s
      set late_s = "$&thit"
    end
    set hi_s = $mid_s
  else
    set lo_s = $mid_s
  end
end

let thr_dyn_e = ($lo_s + $hi_s)/2
let thr_gap_e = thr_dyn_e - $qs_s
let scan_runs = $runs
let cinj_ff = $cinj_s
let late_ns = ($late_s - tcalv)*1e9
print cinj_ff thr_dyn_e thr_gap_e scan_runs late_ns
.endc
.end
