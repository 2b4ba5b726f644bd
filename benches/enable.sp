* enable: the channel with EN low (power-down)
*
* EN low, the bench's bias currents off (a bias DAC is off with its channel) and
* its pin shunts removed, so that what VDD still supplies is the channel's own
* leakage. An operating point that fails (a floating node) voids the run through
* the post script.
*   idd_off_na   current from VDD, nA
*   iref_off_na  current drawn from VREF, nA
*   hit_off_mv   HIT, mV (held low by a transistor)
*   and the levels of IN, OUT1, OUTSF, OUT2 and VFB2 (each at a rail or at VREF)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
.param en=0 rshunt=1e15 ibcsa=0 iff=0 ibsf=0 ibgain=0 irep=0 ibdisc=0

.control
set num_threads=1
op
let idd_off_na = abs(i(vsup))*1e9
let iref_off_na = abs(i(vvref))*1e9
let hit_off_mv = abs(v(hit))*1e3
print idd_off_na iref_off_na hit_off_mv
print v(xch.out1) v(xch.outsf) v(xch.out2) v(xch.vfb2) v(in)
.endc
.end
