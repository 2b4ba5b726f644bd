* sf_step: follower gain and level shift over an OUT1 step
.param vdd=1.8 vref=1.10 ibsf=0.25u out1=0.35 step=0.1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlists/lintrel_sf.sp
.options reltol=1e-4

* supply, enable and bias pin as in sensor.inc
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k
iibsf vdd ibsf {ibsf}
ribsf vdd ibsf 100meg
cibsf ibsf 0 1p

* OUT1: a 2 ns edge through the preamplifier's output resistance
vout1 out1_s 0 pwl(0 {out1} 2u {out1} {2u+2n} {out1+step})
rout1 out1_s out1 100k

* load: the gain stage's Cc, three MIM units to its summing node, held near VREF
xcc1 x outsf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcc2 x outsf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcc3 x outsf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
vx x 0 {vref}

* block under test
xsf out1 outsf ibsf en vdd 0 lintrel_sf

.save v(out1) v(outsf)

.control
set num_threads=1
tran 0.5n 4u
meas tran out1_base avg v(out1) from=1.8u to=2u
meas tran sf_base avg v(outsf) from=1.8u to=2u
meas tran out1_top avg v(out1) from=3.8u to=4u
meas tran sf_top avg v(outsf) from=3.8u to=4u
let gain = (sf_top - sf_base)/(out1_top - out1_base)
let shift_mv = 1e3*(sf_base - out1_base)
echo "sf_gain = $&gain"
echo "shift_mv = $&shift_mv"

* settling: 90 % of the OUTSF step, from the OUT1 edge
let level_90 = sf_base + 0.9*(sf_top - sf_base)
let t_90 = 0
meas tran t_90 when v(outsf)=$&level_90 rise=1 from=2u to=4u
if t_90 > 2u
  let rise_ns = 1e9*(t_90 - 2u)
  echo "rise_ns = $&rise_ns"
end
.endc
.end
