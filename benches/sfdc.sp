* sfdc: follower DC transfer
.param vdd=1.8 q=0 leak=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sensor.inc
.include ../netlists/lintrel_sf.sp

* OUT1 from an ideal source; OUTSF loaded as in the channel (Cc 80 fF plus wiring)
vout1 out1 0 0.35
xsf out1 outsf ibsf en vdd 0 lintrel_sf
cload outsf 0 85f
* no csa and no disc in this bench: give IN and HIT a DC path
rin_tie in 0 1meg
rhit_tie hit 0 1meg

* a second follower, its gate at VDD so it is off, for the current source's knee: OUTSF is
* forced and the mirror's current read through the forcing source
xknee vdd outsf_k ibsf_k en vdd 0 lintrel_sf
iibsf_k vdd ibsf_k {ibsf}
ribsf_k vdd ibsf_k {rshunt}
cibsf_k ibsf_k 0 1p
vforce outsf_k 0 1

.save v(out1) v(outsf) v(vdd) v(outsf_k) i(vforce)

.control
set num_threads=1
set noaskquit
dc vout1 0.35 0.65 0.005
let npts = length(v(outsf))
if npts lt 61
  echo sfdc: DC sweep incomplete, no figures
  quit 1
end
let slope = deriv(v(outsf)) / deriv(v(out1))
let gmin = vecmin(slope)
let rest = v(outsf)[0]
let top = v(outsf)[npts - 1]
let vsup = v(vdd)[npts - 1]
if rest le 0.1
  echo sfdc: OUTSF not biased (rest $&rest V), no figures
  quit 1
end
echo "sf_gain_min = $&gmin"
echo "outsf_rest_v = $&rest"

* knee: where the mirror's current falls 10 % below its saturation line, drawn through
* its values at the rest level and 0.2 V above; the headroom is the knee over the top level
set rest_v = $&rest
set top_v = $&top
set vdd_v = $&vsup
dc vforce 0.6 $vdd_v 0.002
let i_src = i(vforce)
let top = $top_v
let vsup = $vdd_v
let v_a = $rest_v
let v_b = v_a + 0.2
let i_a = 0
let i_b = 0
meas dc i_a find i(vforce) at=$&v_a
meas dc i_b find i(vforce) at=$&v_b
if i_a le 0
  echo sfdc: no mirror current at the rest level, no headroom figure
  quit 1
end
let ratio = i_src / (i_a + (i_b - i_a) * (v(outsf_k) - v_a) / 0.2)
let below = (ratio lt 0.9) * (v(outsf_k) gt v_b)
let knee = vecmin(v(outsf_k) + 10 * (1 - below))
if knee gt top and knee lt vsup
  let head = 1000 * (knee - top)
  let knee_drop = 1000 * (vsup - knee)
  echo "headroom_mv = $&head"
  echo "knee_drop_mv = $&knee_drop"
else
  echo sfdc: no knee between the top level and VDD, no headroom figure
end
.endc
.end
