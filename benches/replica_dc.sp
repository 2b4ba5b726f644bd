* replica_dc: VREF - VFB2 from the replica alone
.param vdd=1.8 vref=1.10 irep=0.5u
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlists/lintrel_replica.sp
.options reltol=1e-4

* supply and enable as in sensor.inc
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k

* IREP: a current from VDD into the pin, 100 MOhm shunt, 1 pF on the pin
iirep vdd irep {irep}
rirep vdd irep 100meg
cirep irep 0 1p

* VREF through 10 kOhm with 1 pF, and a 0 V meter for the replica's current
vvref vref_s 0 {vref}
rvref vref_s vref 10k
cvref vref 0 1p
vmeter vref vref_pin 0

* block under test; VFB2 loaded by Mfb2's gate and its wire
xrep vref_pin vfb2 irep en vdd 0 lintrel_replica
cvfb2 vfb2 0 20f

.save v(vref) v(vfb2) v(irep) i(vmeter)

.control
set num_threads=1
* settle from the operating point, then read the levels
tran 10n 20u
meas tran vref_end avg v(vref) from=18u to=20u
meas tran vfb2_end avg v(vfb2) from=18u to=20u
meas tran irep_end avg v(irep) from=18u to=20u
meas tran iref_end avg i(vmeter) from=18u to=20u
let vsg_mv = 1e3*(vref_end - vfb2_end)
let irep_pin_v = irep_end
let ireplica_na = 1e9*iref_end
echo "vsg_mv = $&vsg_mv"
echo "irep_pin_v = $&irep_pin_v"
echo "ireplica_na = $&ireplica_na"

* VSG against VREF: a DC sweep over the range that the gain stage allows
dc vvref 0.9 1.3 0.1
let vsg_sweep = v(vref) - v(vfb2)
let vsg_min_mv = 1e3*vecmin(vsg_sweep)
let vsg_max_mv = 1e3*vecmax(vsg_sweep)
echo "vsg_min_mv = $&vsg_min_mv"
echo "vsg_max_mv = $&vsg_max_mv"
.endc
.end
