* disc_step: discriminator delay from an OUT2 step past VTH to HIT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=1.10 vthr=35.9m od=100m ibdisc=0.4u itrim=0.2u
.include ../netlists/lintrel_disc.sp
.csparam vddv={vdd}

* supply and enable
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k

* OUT2 steps at 1 us from VREF to od below VTH, through 10 kOhm
vout2 out2_s 0 pwl(0 {vref} 1u {vref} 1.0001u {vref-vthr-od})
rout2 out2_s out2 10k

* threshold and bias current, as the channel's bench drives them
vvth vth_s 0 {vref-vthr}
rvth vth_s vth 10k
cvth vth 0 1p
iibdisc vdd ibdisc {ibdisc}
ribdisc vdd ibdisc 100meg
cibdisc ibdisc 0 1p

* trim DAC at its middle code: half its total current from each trim input
itra tra 0 {itrim}
itrb trb 0 {itrim}

xdisc out2 vth hit ibdisc tra trb mask en vdd 0 lintrel_disc
vmask mask 0 0
chit hit 0 10f
.save v(out2) v(hit)

.control
set num_threads=1
tran 0.1n 1.6u 0 0.5n
let vh = vddv/2
meas tran hit_pre max v(hit) from=0.5u to=0.99u
let thit = -1
meas tran thit when v(hit)=$&vh rise=1 td=1u
if (hit_pre lt vh) & (thit gt 1u)
  let delay_ns = (thit - 1u)*1e9
  print delay_ns
else
  echo "disc_step: HIT was high before the step or never rose after it; delay_ns not printed"
end
.endc
.end
