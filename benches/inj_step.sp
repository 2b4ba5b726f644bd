* inj_step: injection capacitance and the charge of an INJEN toggle, block alone
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vin=0.6 vcal=1.4 dcal=0.5
.include ../netlists/lintrel_inj.sp
.csparam dcalv={dcal}

* supply and enable
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k

* IN held at the preamplifier's rest level
vin in 0 {vin}

* CAL: a step with INJEN low, then, with it high, the step that gives Cinj
vcal cal_s 0 pwl(0 {vcal} 0.2u {vcal} 0.202u {vcal-dcal} 0.4u {vcal-dcal} 0.402u {vcal}
+ 2.2u {vcal} 2.202u {vcal-dcal})
rcal cal_s cal 1k
ccal cal 0 1p
vcalrest calrest_s 0 {vcal}
rcalrest calrest_s calrest 10k
ccalrest calrest 0 1p

* INJEN toggled with CAL at rest: up at 0.7 us, down at 1.2 us, up again at 1.7 us
* Edges of 0.2 ns, as a register's output gives them, are harder on the switches than the
* channel bench's static pin.
vinjen injen_s 0 pwl(0 0 0.7u 0 0.7002u {vdd} 1.2u {vdd} 1.2002u 0 1.7u 0 1.7002u {vdd})
rinjen injen_s injen 10k

xinj in cal calrest injen en vdd 0 lintrel_inj
.save v(cal) v(injen) v(xinj.plate) i(vin)

.control
set num_threads=1
tran 0.1n 2.5u 0 0.5n
let qe = 1.602177e-19

* CAL step with INJEN low
meas tran q_off integ i(vin) from=0.15u to=0.35u
let off_e = abs(q_off)/qe
print off_e

* INJEN rising and falling: the net charge, and its largest excursion on the way
meas tran q_up integ i(vin) from=0.65u to=0.9u
meas tran q_down integ i(vin) from=1.15u to=1.4u
let toggle_e = max(abs(q_up), abs(q_down))/qe
print toggle_e
let qrun = integ(i(vin))
meas tran q0_up find qrun at=0.69u
meas tran qmax_up max qrun from=0.69u to=0.9u
meas tran qmin_up min qrun from=0.69u to=0.9u
meas tran q0_down find qrun at=1.19u
meas tran qmax_down max qrun from=1.19u to=1.4u
meas tran qmin_down min qrun from=1.19u to=1.4u
let peak_up = max(abs(qmax_up - q0_up), abs(qmin_up - q0_up))
let peak_down = max(abs(qmax_down - q0_down), abs(qmin_down - q0_down))
let toggle_peak_e = max(peak_up, peak_down)/qe
print toggle_peak_e

* Cinj: the charge through IN's source over the selected step, over CAL's own step
meas tran q_step integ i(vin) from=2.15u to=2.45u
meas tran cal_pre avg v(cal) from=2.1u to=2.19u
meas tran cal_post avg v(cal) from=2.35u to=2.45u
let cinj_ff = abs(q_step/(cal_pre - cal_post))*1e15
print cinj_ff
let range_fc = cinj_ff*1.3
print range_fc
.endc
.end
