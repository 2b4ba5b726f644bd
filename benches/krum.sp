* krum: Krummenacher current into IN against OUT1 - VKRUM
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include sensor.inc
.include ../netlists/lintrel_csa.sp

xcsa in_csa out1 vkrum ibcsa iff en vdd 0 lintrel_csa
* ammeter, current into the block's IN is -i(vamm)
vamm in in_csa dc 0
* follower gate
cl out1 0 25f
* HIT has no driver in this deck
rhit hit 0 1g
* OUT1 forcing and IN holding, open (1 TOhm) for the closed-loop point
vforce force 0 dc 0.35
rforce force out1 1e12
vhold hold 0 dc 0.6
rhold hold in 1e12

.control
set num_threads=1

* find the closed-loop level of IN
op
let vin_cl = v(in)
let vout1_cl = v(out1)
let vkrum_dc = v(vkrum)
echo "vin_cl = $&vin_cl"
echo "vout1_cl = $&vout1_cl"

* hold IN there and sweep OUT1
alter vhold dc = vin_cl
alter rhold = 1e-3
alter rforce = 1e-3
let lo = vkrum_dc - 0.65
let hi = vkrum_dc + 0.65
set lo_s = "$&lo"
set hi_s = "$&hi"
let plateau_lo = vkrum_dc + 0.55
set plateau_lo_s = "$&plateau_lo"
dc vforce $lo_s $hi_s 0.005
let dv = v(out1) - v(vkrum)
let iin = -i(vamm)
let gfv = deriv(iin)/deriv(dv)

* measure slope, plateau and the current below VKRUM
* A failed meas keeps the old value, so each starts at 0, which fails its row.
let gf_at = 0
let ip = 0
let im = 0
meas dc gf_at find gfv when dv=0
meas dc ip find iin when dv=0.6
meas dc im find iin when dv=-0.6
let gf_ns = gf_at*1e9
let plateau_na = ip*1e9
let below_na = im*1e9
let sign_ok = 0
if gf_at gt 0
  if ip gt im
    let sign_ok = 1
  end
end
print gf_ns plateau_na below_na sign_ok
set ip_s = "$&ip"

* the plateau again with the pin shunts removed (IFF's reaches the tail through the divider)
* Only the top of the first sweep is run again, on its grid, because only ip_ns is read from it.
alterparam rshunt=1e15
reset
op
let vin_ns = v(in)
alter vhold dc = vin_ns
alter rhold = 1e-3
alter rforce = 1e-3
dc vforce $plateau_lo_s $hi_s 0.005
let dv = v(out1) - v(vkrum)
let iin = -i(vamm)
let ip_ns = 0
meas dc ip_ns find iin when dv=0.6
if ip_ns gt 0
  let plateau_shunt_pct = abs($ip_s/ip_ns - 1)*100
  print plateau_shunt_pct
end
.endc
.end
