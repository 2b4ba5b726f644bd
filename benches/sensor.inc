* Lintrel sensor and bias model
.param vref=1.10 vkrum=0.35 vthr=39.8m
.param ibcsa=1.0u iff=0.6u ibsf=0.25u ibgain=0.4u irep=0.5u ibdisc=0.4u itrim=0.13u
.param code=16 mask=0 injen=0 vcal={vdd-0.2} dcal=0 tcal=1u thold=2u calrate=0.09meg
.param en=1 tq=1u rshunt=100meg enlow=1 ten=1n

vsup vdd 0 {vdd}
* EN starts at enlow*en*vdd and steps to en*vdd at ten (enlow=1: constant)
ven en_s 0 pwl(0 {enlow*en*vdd} {ten} {enlow*en*vdd} {ten+5n} {en*vdd})
ren en_s en 10k

* sensor
cdet in 0 150f
iq in 0 pulse(0 {q/1n} {tq} 10p 10p 0.99n 1)
ileak in 0 dc {leak}

* voltage biases: 10 kOhm source resistance, 1 pF on the pin
vvref vref_s 0 {vref}
rvref vref_s vref 10k
cvref vref 0 1p
* VTH is a PWL held flat, so that a deck can rewrite it as a ramp
vvth vth_s 0 pwl(0 {vref-vthr} 1 {vref-vthr})
rvth vth_s vth 10k
cvth vth 0 1p
vvkrum vkrum_s 0 {vkrum}
rvkrum vkrum_s vkrum 10k
cvkrum vkrum 0 1p

* current biases: from VDD into the pin, 100 MOhm shunt, 1 pF on the pin
iibcsa vdd ibcsa {ibcsa}
ribcsa vdd ibcsa {rshunt}
cibcsa ibcsa 0 1p
iiff vdd iff {iff}
riff vdd iff {rshunt}
ciff iff 0 1p
iibsf vdd ibsf {ibsf}
ribsf vdd ibsf {rshunt}
cibsf ibsf 0 1p
iibgain vdd ibgain {ibgain}
ribgain vdd ibgain {rshunt}
cibgain ibgain 0 1p
iirep vdd irep {irep}
rirep vdd irep {rshunt}
cirep irep 0 1p
iibdisc vdd ibdisc {ibdisc}
ribdisc vdd ibdisc {rshunt}
cibdisc ibdisc 0 1p

iitrim vdd itrim {itrim}
ritrim vdd itrim {rshunt}
citrim itrim 0 1p

* injection: CAL falls by dcal at tcal in 2 ns, holds for thold, then returns as a ramp
* of calrate V/s; CALREST sits at CAL's resting level
vcal cal_s 0 pwl(0 {vcal} {tcal} {vcal} {tcal+2n} {vcal-dcal} {tcal+thold} {vcal-dcal}
+ {tcal+thold+max(dcal,1m)/calrate} {vcal})
rcal cal_s cal 1k
ccal cal 0 1p
vcalrest calrest_s 0 {vcal}
rcalrest calrest_s calrest 10k
ccalrest calrest 0 1p

* static pins through 10 kOhm: injection enable, mask and the trim code
vinjen injen_s 0 {injen*vdd}
rinjen injen_s injen 10k
vmask mask_s 0 {mask*vdd}
rmask mask_s mask 10k
vtrim4 trim4_s 0 {vdd*floor(code/16)}
rtrim4 trim4_s trim4 10k
vtrim3 trim3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim3 trim3_s trim3 10k
vtrim2 trim2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rtrim2 trim2_s trim2 10k
vtrim1 trim1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_s trim1 10k
vtrim0 trim0_s 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_s trim0 10k

* HIT load
chit hit 0 10f
