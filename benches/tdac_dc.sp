* tdac_dc: trim DAC output currents with TRA and TRB held at 1.1 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0 vtr=1.1
.include sensor.inc
.include ../netlists/lintrel_tdac.sp

* the sensor node and HIT of sensor.inc have no DC path on a block bench
rin in 0 1g
rhit hit 0 1g

* outputs held where the discriminator's load holds them
vtra tra 0 {vtr}
vtrb trb 0 {vtr}

* meters on the supply and current pins
vmvdd vdd vdd_dac 0
vmitrim itrim itrim_pin 0

xtdac trim4 trim3 trim2 trim1 trim0 itrim_pin tra trb en vdd_dac 0 lintrel_tdac

.control
set num_threads=1

* sweep the code ends and the middle code
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  let idiff = (i(vtrb) - i(vtra))*1e9
  set idiff$c = "$&idiff"
  if $c = 16
    let iout = -(i(vtra) + i(vtrb))*1e9
    let ivdd = i(vmvdd)*1e9
    let ipin = i(vmitrim)*1e9
    set iout_s = "$&iout"
    set ivdd_s = "$&ivdd"
    set ipin_s = "$&ipin"
  end
end
echo "idiff0_na = $idiff0"
echo "idiff16_na = $idiff16"
echo "idiff31_na = $idiff31"
echo "iout_na = $iout_s"
echo "itrim_na = $ipin_s"
echo "ivdd_na = $ivdd_s"
let isupply = $iout_s + $ipin_s + $ivdd_s
echo "isupply_na = $&isupply"

* EN low: what the outputs and the supply pin still draw
alterparam code = 16
alterparam en = 0
reset
op
let ioff = -(i(vtra) + i(vtrb))*1e9 + i(vmvdd)*1e9
echo "ioff_na = $&ioff"
.endc
.end
