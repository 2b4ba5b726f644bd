* enable: the channel powered down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
.param en=0 rshunt=1e15 ibcsa=0 iff=0 ibsf=0 ibgain=0 irep=0 ibdisc=0 itrim=0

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
