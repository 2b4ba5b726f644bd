* gain_step: OUT2 step over an OUTSF step, and t2
.param vdd=1.8 vref=1.10 ibgain=0.4u irep=0.5u step=50m
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlists/lintrel_gain.sp
.include ../netlists/lintrel_replica.sp
.options reltol=1e-4

* supply, enable and bias pin as in sensor.inc
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k
iibgain vdd ibgain {ibgain}
ribgain vdd ibgain 100meg
cibgain ibgain 0 1p

* VREF through 10 kOhm with 1 pF
vvref vref_s 0 {vref}
rvref vref_s vref 10k
cvref vref 0 1p

* VFB2 from the replica, fed as in sensor.inc
iirep vdd irep {irep}
rirep vdd irep 100meg
cirep irep 0 1p
xrep vref vfb2 irep en vdd 0 lintrel_replica

* OUTSF: a 2 ns edge through the follower's output resistance
vsf sf_s 0 pwl(0 0.85 2u 0.85 {2u+2n} {0.85+step})
rsf sf_s outsf 20k

* block under test, loaded by the discriminator's input
xg outsf out2 vref vfb2 ibgain en vdd 0 lintrel_gain
cout2 out2 0 15f

.save v(outsf) v(out2) v(vref)

.control
set num_threads=1
tran 0.2n 8u
meas tran out2_base avg v(out2) from=1.9u to=2u
meas tran sf_base avg v(outsf) from=1.9u to=2u
meas tran out2_min min v(out2) from=2u to=2.5u
* the peak's time is taken at 99 % of the excursion, where the crossing is clean
let level_peak = out2_min + 0.01*(out2_base - out2_min)
meas tran t_min when v(out2)=$&level_peak fall=1 from=2u to=2.5u
meas tran sf_top find v(outsf) at=$&t_min
let gain = (out2_base - out2_min)/(sf_top - sf_base)
let offset_mv = 1e3*(out2_base - v(vref)[length(v(vref))-1])
let peak_ns = 1e9*(t_min - 2u)
echo "step_gain = $&gain"
echo "peak_ns = $&peak_ns"
echo "offset_mv = $&offset_mv"

* t2 from the linear tail, 4 mV to 4/e mV below the baseline; a failed measure keeps
* these starting values, and then no t2 is printed
let t_a = 0
let t_b = 0
let level_a = out2_base - 4m
let level_b = out2_base - 1.4715m
meas tran t_a when v(out2)=$&level_a rise=1 from=$&t_min to=8u
meas tran t_b when v(out2)=$&level_b rise=1 from=$&t_min to=8u
if t_b > t_a
  let t2_ns = 1e9*(t_b - t_a)
  echo "t2_ns = $&t2_ns"
end
.endc
.end
