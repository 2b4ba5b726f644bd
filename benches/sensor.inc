* Lintrel sensor and bias model
.param vref=1.10 vkrum=0.35 vthr=35.9m
.param ibcsa=1.0u iff=0.6u ibsf=0.25u ibgain=0.4u irep=0.5u ibdisc=0.4u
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
vvth vth_s 0 {vref-vthr}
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

* HIT load
chit hit 0 10f
