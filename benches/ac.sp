* ac: the chain's small-signal shaping (review R7)
*
* A 1 A AC current drawn out of IN (the signal's polarity), no charge, {leak}.
* From a logarithmic .ac:
*   tf_ns         the preamplifier's feedback time constant tf = Cf1/Gf, from the
*                 -3 dB corner of OUT1 over the input current, ns
*   rf_mohm       OUT1 over the input current at 1 kHz (1/Gf), MOhm
*   t2_ns         the gain stage's high-pass, at the lower -3 dB corner of
*                 OUT2/OUTSF (t2 = Rfb2 Cf2), ns
*   a1_mv_fc      OUT1's charge gain 1/Cf1, from OUT1/I = 1/(j w Cf1) at 10/(2 pi tf), mV/fC
*   asf           the follower's mid-band gain OUTSF/OUT1
*   a2            the gain stage's mid-band gain |OUT2/OUTSF| (Cc/Cf2)
* From a linear .ac to 400 MHz, the post script benches/ac_peak.py takes the
* response of OUT2 to a charge impulse (inverse Fourier transform) and prints
*   expected_mv_fc  its peak over the charge, mV/fC, to set beside pulse's gain
*   peak_factor     expected_mv_fc / (a1 x asf x a2): the shaping's loss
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
