* noise: equivalent noise charge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=2f leak=0
.include channel.inc
iac in 0 dc 0 ac 1
.csparam qfc={q*1e15}

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
meas tran base avg v(xch.out2) from=0.8u to=0.99u
meas tran vmin min v(xch.out2) from=1u to=1.6u
let gain_mv_fc = (base - vmin)*1e3/qfc
print gain_mv_fc
set gain_s = "$&gain_mv_fc"
if gain_mv_fc gt 1
  set sqrnoise
  noise v(xch.out2) iac dec 20 1k 10g 1
  let vn2 = onoise_total
  let vnoise_uv = sqrt(vn2)*1e6
  * gain in V/C is gain_mv_fc * 1e-3 / 1e-15 = gain_mv_fc * 1e12
  let enc_e = sqrt(vn2)/($gain_s*1e12)/1.602177e-19
  print vnoise_uv enc_e
  print all > noise_parts.txt
  wrdata noise_spectrum.txt noise1.onoise_spectrum
else
  echo "noise: no charge gain at OUT2 (dead channel); enc_e not printed"
end
.endc
.end
