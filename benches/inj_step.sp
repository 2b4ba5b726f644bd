* inj_step: injection capacitance and the charge of an INJEN toggle, block alone
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vin=0.6 vcal=1.4 dcal=0.5 en=1
.include ../netlists/lintrel_inj.sp

* supply and enable
vsup vdd 0 {vdd}
ven en_s 0 {en*vdd}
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

* charge through IN's source, 1 V a femtocoulomb
* The deck integrates the current itself, because ngspice's first step after each breakpoint
* is backward Euler, and 'meas integ' over the saved current then misses 2 % of a step's charge.
fqin 0 qin vin 1
cqin qin 0 1f
rqin qin 0 1t

* the same charge through a 30 ns low-pass, about the preamplifier's rise: a toggle's
* sub-nanosecond glitch averages out there, and what is left is what OUT2 shows
eqbuf qbuf 0 qin 0 1
rqlp qbuf qlp 30k
cqlp qlp 0 1p
.save v(cal) v(qin) v(qlp) i(vsup)

.control
set num_threads=1
tran 0.1n 2.5u 0 0.5n
let qe = 1.602177e-19
let fc = 1e-15

* CAL step with INJEN low
meas tran q_off_0 find v(qin) at=0.15u
meas tran q_off_1 find v(qin) at=0.35u
let off_e = abs(q_off_1 - q_off_0)*fc/qe
print off_e

* INJEN rising and falling: the net charge, and the largest excursion of the low-passed one
meas tran q_up_0 find v(qin) at=0.69u
meas tran q_up_1 find v(qin) at=0.9u
meas tran q_down_0 find v(qin) at=1.19u
meas tran q_down_1 find v(qin) at=1.4u
let toggle_net_e = max(abs(q_up_1 - q_up_0), abs(q_down_1 - q_down_0))*fc/qe
print toggle_net_e
meas tran lp_up_0 find v(qlp) at=0.69u
meas tran lp_up_max max v(qlp) from=0.69u to=0.9u
meas tran lp_up_min min v(qlp) from=0.69u to=0.9u
meas tran lp_down_0 find v(qlp) at=1.19u
meas tran lp_down_max max v(qlp) from=1.19u to=1.4u
meas tran lp_down_min min v(qlp) from=1.19u to=1.4u
let swing_up = max(lp_up_max - lp_up_0, lp_up_0 - lp_up_min)
let swing_down = max(lp_down_max - lp_down_0, lp_down_0 - lp_down_min)
let toggle_e = max(swing_up, swing_down)*fc/qe
print toggle_e

* Cinj: the charge over the selected step, over CAL's own step
meas tran q_step_0 find v(qin) at=2.15u
meas tran q_step_1 find v(qin) at=2.45u
meas tran cal_pre avg v(cal) from=2.1u to=2.19u
meas tran cal_post avg v(cal) from=2.35u to=2.45u
let cinj_ff = abs((q_step_1 - q_step_0)/(cal_pre - cal_post))
print cinj_ff
let range_fc = cinj_ff*1.3
print range_fc

* EN low: the supply current, with CAL stepping
alterparam en = 0
reset
tran 0.1n 0.5u 0 0.5n
meas tran idd_off avg i(vsup) from=0.1u to=0.5u
let idd_off_na = abs(idd_off)*1e9
print idd_off_na
.endc
.end
