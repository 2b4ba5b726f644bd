* trim: successive-approximation trim to a 2000-electron target, then the trimmed threshold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
* The channel starts from its operating point, so CAL steps at 0.3 us and each run stops 0.4 us later.
.param injen=1 target=2000 tcal=0.3u
.csparam vddv={vdd} targetv={target} tcalv={tcal}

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
.save v(hit) v(cal) v(qm)

.control
set num_threads=1

* Cinj from a 0.3 V CAL step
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
let vh = vddv/2
set vh_s = "$&vh"

* latest HIT rise after CAL over the search
set late_s = "$&tcalv"

* search the code from the top bit: keep a bit while the target still fires HIT
let dv = targetv*1.602177e-19/($cinj_s*1e-15)
set dv_target = "$&dv"
set code_s = 0
set bit = 16
repeat 5
  let trial = $code_s + $bit
  alterparam code = $&trial
  alterparam dcal = $dv_target
  reset
  tran 0.5n 0.7u 0 1n
  let vh = vddv/2
  meas tran hpre max v(hit) from=0.05u to=0.29u
  meas tran hpost max v(hit) from=0.3u to=0.7u
  if (hpost gt vh) & (hpre lt vh)
    meas tran thit when v(hit)=$vh_s rise=1
    if thit gt $late_s
      set late_s = "$&thit"
    end
    let kept = $code_s + $bit
    set code_s = "$&kept"
  end
  let half = $bit/2
  set bit = "$&half"
end
let trim_code = $code_s
let trim_inside = ($code_s gt 0) & ($code_s lt 31)
print trim_code trim_inside
if $code_s eq 0
  echo "trim: the target fires HIT at no code; thr_trim_e not printed"
  quit 1
end

* trimmed threshold: the search's last code fires at the target, so bisect below it
alterparam code = $code_s
let lo = targetv - 320
set lo_s = "$&lo"
set hi_s = "$&targetv"
set bottom_ok = 0
repeat 4
  if $bottom_ok eq 0
    let dv = $lo_s*1.602177e-19/($cinj_s*1e-15)
    alterparam dcal = $&dv
    reset
    tran 0.5n 0.7u 0 1n
    let vh = vddv/2
    meas tran hpre max v(hit) from=0.05u to=0.29u
    meas tran hpost max v(hit) from=0.3u to=0.7u
    if (hpost gt vh) & (hpre lt vh)
      meas tran thit when v(hit)=$vh_s rise=1
      if thit gt $late_s
        set late_s = "$&thit"
      end
      let hi = $lo_s
      let lo = $lo_s - 320
      set hi_s = "$&hi"
      set lo_s = "$&lo"
    else
      set bottom_ok = 1
    end
  end
end
if $bottom_ok eq 0
  echo "trim: HIT fires for $lo_s e at code $code_s; thr_trim_e not printed"
  quit 1
end
repeat 4
  let mid = ($lo_s + $hi_s)/2
  set mid_s = "$&mid"
  let dv = $mid_s*1.602177e-19/($cinj_s*1e-15)
  alterparam dcal = $&dv
  reset
  tran 0.5n 0.7u 0 1n
  let vh = vddv/2
  meas tran hpre max v(hit) from=0.05u to=0.29u
  meas tran hpost max v(hit) from=0.3u to=0.7u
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
let thr_trim_e = ($lo_s + $hi_s)/2
let late_ns = ($late_s - tcalv)*1e9
print thr_trim_e late_ns
.endc
.end
