* pulse: rise time and charge gain at the discriminator input (OUT2), and the hit
*
* A charge {q} of electrons at 1 us on the 150 fF sensor, with {leak} leakage.
* Prints, each built on OUT2's excursion after the injection:
*   gain_mv_fc  peak excursion of OUT2 below its pre-hit baseline over q (mV/fC)
*   rise_ns     time from the injection (1 us) to 90% of that excursion (ns)
*   hit         1 if HIT rose above VDD/2 after the injection and was low before
*   peak_mv, out1_peak_mv  the excursions at OUT2 and OUT1 (mV)
* Rows: rise_4fc (q 4 fC), gain_2fc (q 2 fC), gain_2fc_leak, and the chain rows.
* Writes pulse_wave.txt (OUT1, OUTSF, OUT2, HIT against time) for the plot of make sim.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=4f leak=0
.include channel.inc
.csparam qfc={q*1e15} vddv={vdd}
.save v(xch.out1) v(xch.outsf) v(xch.out2) v(hit)

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
* the waveform first: the figure 'hit' below is a vector of its own
wrdata pulse_wave.txt v(xch.out1) v(xch.outsf) v(xch.out2) v(hit)
let vh = vddv/2
meas tran base avg v(xch.out2) from=0.8u to=0.99u
meas tran base1 avg v(xch.out1) from=0.8u to=0.99u
meas tran vmin min v(xch.out2) from=1u to=1.6u
meas tran vmax1 max v(xch.out1) from=1u to=1.6u
meas tran hpre max v(hit) from=0.5u to=0.99u
meas tran hpost max v(hit) from=1u to=1.6u
let peak = base - vmin
let peak_mv = peak*1e3
let out1_peak_mv = (vmax1 - base1)*1e3
let hit = (hpost gt vh) & (hpre lt vh)
print hit peak_mv out1_peak_mv
if peak gt 1e-3
  let gain_mv_fc = peak_mv/qfc
  print gain_mv_fc
  let lvl = base - 0.9*peak
  let t90 = -1
  meas tran t90 when v(xch.out2)=$&lvl fall=1 td=1u
  if t90 gt 1u
    let rise_ns = (t90 - 1u)*1e9
    print rise_ns
  else
    echo "pulse: OUT2 never reached 90% of its excursion; rise_ns not printed"
  end
else
  echo "pulse: no excursion at OUT2 (dead channel); gain_mv_fc and rise_ns not printed"
end
.endc
.end
