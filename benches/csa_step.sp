* csa_step: OUT1 step of the preamplifier alone for a charge on IN
.param vdd=1.8 q=4f leak=0 vkrum=0.35 ibcsa=1.0u iff=0.6u
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlists/lintrel_csa.sp
.csparam qfc={q*1e15}

* supply and enable as in sensor.inc
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 10k

* sensor: 150 fF, leakage and a 1 ns charge of electrons at 1 us
cdet in 0 150f
ileak in 0 dc {leak}
iq in 0 pulse(0 {q/1n} 1u 10p 10p 0.99n 1)

* VKRUM through 10 kOhm with 1 pF
vvkrum vkrum_s 0 {vkrum}
rvkrum vkrum_s vkrum 10k
cvkrum vkrum 0 1p

* current biases into the pins, 100 MOhm shunts and 1 pF
iibcsa vdd ibcsa {ibcsa}
ribcsa vdd ibcsa 100meg
cibcsa ibcsa 0 1p
iiff vdd iff {iff}
riff vdd iff 100meg
ciff iff 0 1p

* block under test, OUT1 loaded by the follower's gate
xcsa in out1 vkrum ibcsa iff en vdd 0 lintrel_csa
cout1 out1 0 10f

.control
set num_threads=1
tran 0.5n 1.6u 0 1n

* step over the charge, and its rise
meas tran base avg v(out1) from=0.8u to=0.99u
meas tran vmax max v(out1) from=1u to=1.6u
let step_mv = (vmax - base)*1e3
let out1_mv_fc = step_mv/qfc
print base step_mv out1_mv_fc
let lvl = base + 0.9*(vmax - base)
let t90 = 0
meas tran t90 when v(out1)=$&lvl rise=1 td=1u
let rise_ns = (t90 - 1u)*1e9
print rise_ns
.endc
.end
