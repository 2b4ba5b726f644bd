* ac: small-signal shaping of the chain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
iac in 0 dc 0 ac 1
.save v(xch.out1) v(xch.outsf) v(xch.out2)

.control
set num_threads=1
ac dec 40 1k 1g
let h1 = mag(v(xch.out1))
let hsf = mag(v(xch.outsf))/mag(v(xch.out1))
let h2 = mag(v(xch.out2))/mag(v(xch.outsf))
* OUT1 over the input current is 1/(Gf + j w Cf1) below the amplifier's own
* bandwidth: flat at 1/Gf, falling from f = 1/(2 pi tf)
let r1 = h1[0]
let l1 = r1/sqrt(2)
let a2 = maximum(h2)
let l2 = a2/sqrt(2)
let f1 = -1
let f2 = -1
meas ac f1 when h1=$&l1 fall=1
meas ac f2 when h2=$&l2 rise=1
if (f1 gt 0) & (f2 gt 0)
  let tf_ns = 1e9/(2*pi*f1)
  let t2_ns = 1e9/(2*pi*f2)
  * ten times above that corner OUT1/I is 1/(j w Cf1): a charge Q gives Q/Cf1
  let f10 = 10*f1
  meas ac h1x find h1 at=$&f10
  meas ac hsfx find hsf at=$&f10
  let a1_mv_fc = 2*pi*f10*h1x*1e-12
  let asf = hsfx
  let rf_mohm = r1*1e-6
  print tf_ns t2_ns a1_mv_fc asf a2 rf_mohm
else
  echo "ac: no -3 dB corner found; tf_ns and t2_ns not printed"
end
ac lin 8000 50k 400meg
wrdata ac_out2.txt v(xch.out2)
.endc
.end
