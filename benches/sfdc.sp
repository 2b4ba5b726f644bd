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

.save v(out1) v(outsf) v(vdd) @m.xsf.xmp_src1.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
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
let vdsat = abs(@m.xsf.xmp_src1.msky130_fd_pr__pfet_01v8_lvt[vdsat][npts - 1])
let head = 1000 * (vsup - top - vdsat)
if rest gt 0.1
  echo "sf_gain_min = $&gmin"
  echo "outsf_rest_v = $&rest"
  echo "headroom_mv = $&head"
else
  echo sfdc: OUTSF not biased (rest $&rest V), no figures
  quit 1
end
.endc
.end
