* inj: CAL injection against the sensor's charge, a whole CAL cycle, and INJEN toggles
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
* CAL returns at 90 kV/s: 0.46 nA through the drawn Cinj at its high corner (5.1 fF)
.param calrate=0.09meg dstep=0.475 qcycle=5f vhold=0.6 tog=0
.csparam vddv={vdd} dstepv={dstep} qcyclev={qcycle} calratev={calrate}

* Cinj: a second injection block with its IN held at the channel's IN level
* The channel's own IN cannot be held, so the charge of a CAL step is read here.
xinjm in_m cal calrest injen en vdd 0 lintrel_inj
vinm in_m 0 {vhold}

* charge through the held IN, 1 V a femtocoulomb
* The deck integrates the current itself, because ngspice's first step after each breakpoint
* is backward Euler, and 'meas integ' over the saved current then misses 2 % of a step's charge.
fqm 0 qm vinm 1
cqm qm 0 1f
rqm qm 0 1t

* INJEN toggle: a current into the pin's 10 kOhm, the Norton form of a step at its source
iinjtog 0 injen pwl(0 0 1u 0 1.0002u {tog*vdd/10k} 2u {tog*vdd/10k} 2.0002u 0)

.save v(xch.out2) v(hit) v(cal) v(in) v(qm)

.control
set num_threads=1
let vh = vddv/2
let qe = 1.602177e-19

* INJEN up at 1 us and down at 2 us, CAL at rest
alterparam tog = 1
reset
tran 0.5n 3u 0 1n
meas tran in_rest avg v(in) from=0.8u to=0.99u
meas tran base_t avg v(xch.out2) from=0.8u to=0.99u
meas tran hi_t max v(xch.out2) from=1u to=3u
meas tran lo_t min v(xch.out2) from=1u to=3u
let swing_t = max(hi_t - base_t, base_t - lo_t)
set swing_t_s = "$&swing_t"
set in_rest_s = "$&in_rest"
let toggle_edges = 0
let k = 1
while k lt 20
  let tr = -1
  meas tran tr when v(hit)=$&vh rise=$&k td=0.9u
  if tr lt 0.9u
    break
  end
  let toggle_edges = k
  let k = k + 1
end
print toggle_edges in_rest

* Cinj and OUT2 from a CAL step with INJEN high, the held copy at the channel's IN level
alterparam tog = 0
alterparam injen = 1
alterparam vhold = $in_rest_s
alterparam dcal = $&dstepv
reset
tran 0.5n 1.5u 0 1n
meas tran qm_pre find v(qm) at=0.95u
meas tran qm_post find v(qm) at=1.3u
meas tran cal_pre avg v(cal) from=0.9u to=0.99u
meas tran cal_post avg v(cal) from=1.2u to=1.3u
meas tran base_c avg v(xch.out2) from=0.8u to=0.99u
meas tran min_c min v(xch.out2) from=1u to=1.5u
let dv = cal_pre - cal_post
if dv lt 0.1
  echo "inj: CAL did not step; nothing printed"
  quit 1
end
let cinj_ff = abs(qm_post - qm_pre)/dv
print cinj_ff
let qinj = cinj_ff*1e-15*dv
let peak_c = base_c - min_c
set qinj_s = "$&qinj"
set peak_c_s = "$&peak_c"
set cinj_s = "$&cinj_ff"

* the sensor's own pulse of the same charge
alterparam dcal = 0
alterparam q = $qinj_s
reset
tran 0.5n 1.5u 0 1n
meas tran base_q avg v(xch.out2) from=0.8u to=0.99u
meas tran min_q min v(xch.out2) from=1u to=1.5u
let peak_q = base_q - min_q
if peak_q lt 10m
  echo "inj: no excursion at OUT2 from the sensor's pulse; nothing more printed"
  quit 1
end
let gain_mv_fc = peak_q*1e3/($qinj_s*1e15)
let inj_agree_pct = abs($peak_c_s - peak_q)/peak_q*100
print gain_mv_fc inj_agree_pct

* the toggle's largest excursion at OUT2, as charge
let toggle_e = $swing_t_s*1e3/gain_mv_fc*1e-15/qe
print toggle_e

* a whole CAL cycle at 5 fC: the fall, 1 us held, the ramp back and 1 us after it
let dcyc = qcyclev/($cinj_s*1e-15)
let cal_swing_v = dcyc
print cal_swing_v
let tend = 2u + dcyc/calratev + 1u
set dcyc_s = "$&dcyc"
set tend_s = "$&tend"
alterparam q = 0
alterparam dcal = $dcyc_s
alterparam thold = 1u
reset
tran 1n $tend_s 0 2n
let cycle_edges = 0
let k = 1
while k lt 20
  let tr = -1
  meas tran tr when v(hit)=$&vh rise=$&k td=0.9u
  if tr lt 0.9u
    break
  end
  let cycle_edges = k
  let k = k + 1
end
print cycle_edges
.endc
.end
