* krum: Krummenacher feedback of lintrel_csa, design-review finding R1 (sign, slope, plateau)
*
* OUT1 is forced by a voltage source and swept from VKRUM - 0.6 V to VKRUM + 0.6 V; IN is
* held at the closed-loop DC level of IN, found by a first .op of this deck with both
* forcing resistors open (1 TOhm), and the current that the block drives into IN is read by
* a 0 V ammeter (vamm) between the sensor node and the block's IN pin.
* Prints (name = value):
*   gf_ns       slope d(I into IN)/d(OUT1 - VKRUM) at OUT1 = VKRUM, nS (budget 120 to 133)
*   plateau_na  current into IN at OUT1 - VKRUM = +0.6 V, nA (expect about 60, R1: >= 55)
*   sign_ok     1 if the current into IN rises with OUT1 (negative feedback), else 0
* Run by hand from benches/: ngspice -b krum.sp
* The sign-off tool replaces the .lib line for the other corners; nothing here depends on tt.
.param vdd=1.8 q=0 leak=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sensor.inc
.include ../netlists/lintrel_csa.sp

xcsa in_csa out1 vkrum ibcsa iff en vdd 0 lintrel_csa
* ammeter: current from the block's IN pin into the sensor node is -i(vamm)
vamm in in_csa dc 0
* the follower's gate
cl out1 0 25f
* HIT is not driven in this block deck: 1 GOhm keeps sensor.inc's HIT load from floating
rhit hit 0 1g
* OUT1 forcing and IN holding, open (1 TOhm) for the closed-loop .op, closed (1 mOhm) after
vforce force 0 dc 0.35
rforce force out1 1e12
vhold hold 0 dc 0.6
rhold hold in 1e12

.control
set num_threads=1
* closed loop: the DC level of IN (and OUT1) at this corner
op
let vin_cl = v(in)
let vout1_cl = v(out1)
let vkrum_dc = v(vkrum)
echo "vin_cl = $&vin_cl"
echo "vout1_cl = $&vout1_cl"
* hold IN there, force OUT1
alter vhold dc = vin_cl
alter rhold = 1e-3
alter rforce = 1e-3
let lo = vkrum_dc - 0.65
let hi = vkrum_dc + 0.65
dc vforce $&lo $&hi 0.005
let dv = v(out1) - v(vkrum)
let iin = -i(vamm)
let gfv = deriv(iin)/deriv(dv)
* guarded measures: a failed meas leaves these at 0, which fails every row
let gf_at = 0
let ip = 0
let im = 0
meas dc gf_at find gfv when dv=0
meas dc ip find iin when dv=0.6
meas dc im find iin when dv=-0.6
let gf_ns = gf_at*1e9
let plateau_na = ip*1e9
let minus_na = im*1e9
let sign_ok = 0
if gf_at gt 0
  if ip gt im
    let sign_ok = 1
  end
end
print gf_ns
print plateau_na
print sign_ok
print minus_na
.endc
.end
