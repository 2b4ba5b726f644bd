* replica: VFB2 and Rfb2 over VREF
.param vdd=1.8 q=0 leak=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sensor.inc
.include ../netlists/lintrel_replica.sp
.include ../netlists/lintrel_gain.sp
.options reltol=1e-4

* the blocks under test; the replica's VREF pin through a 0 V meter
vmrep vref vref_rep 0
xrep vref_rep vfb2 irep en vdd 0 lintrel_replica
xg outsf out2 vref vfb2 ibgain en vdd 0 lintrel_gain
vsf outsf 0 0.9
cout2 out2 0 15f

* stand-ins for the blocks this bench leaves out: give their pins a DC path so no
* node of sensor.inc floats (bias pins would sit near VDD + 100 V, IN and HIT have none)
rpin_ibcsa ibcsa 0 1meg
rpin_iff iff 0 1meg
rpin_ibsf ibsf 0 1meg
rpin_ibdisc ibdisc 0 1meg
rpin_itrim itrim 0 1meg
rpin_in in 0 1g
rpin_hit hit 0 1g

* test current into the summing node: the loop holds x, so it all flows through Mfb2
itest 0 xg.x dc 1n

.save v(vref) v(vfb2) v(xrep.s1) i(vmrep) v(out2) v(xg.x)

.control
set num_threads=1
dc vvref 0.9 1.3 0.01
set up = "$curplot"
alter itest dc = -1n
dc vvref 0.9 1.3 0.01
set down = "$curplot"
setplot $up
* figures from whole-vector functions (no meas that could keep a stale value);
* each starts from a failing sentinel and is set only if the sweep produced its vector
let vfb2_min_v = -1
let vds_sink_min_mv = -1
let vds_sink_top_min_mv = -1
let rfb2_min_mohm = -1
let rfb2_max_mohm = 1e9
let irep_vref_na = 1e9
if length(v(vfb2)) = 41
  let vfb2_min_v = vecmin(v(vfb2))
  let vds_sink_min_mv = 1e3*vecmin(v(vfb2))
  let vds_sink_top_min_mv = 1e3*vecmin(v(vfb2)-v(xrep.s1))
  let rfb2 = ({$down}.v(out2) - {$down}.v(xg.x) - v(out2) + v(xg.x))/2e-9*1e-6
  let rfb2_min_mohm = vecmin(rfb2)
  let rfb2_max_mohm = vecmax(rfb2)
  * sweep point 20 is vvref = 1.10 V
  let irep_vref_na = 1e9*i(vmrep)[20]
  let vref_at = v(vref)[20]
  echo "vref_at_irep_v = $&vref_at"
end
echo "vfb2_min_v = $&vfb2_min_v"
echo "vds_sink_min_mv = $&vds_sink_min_mv"
echo "vds_sink_top_min_mv = $&vds_sink_top_min_mv"
echo "rfb2_min_mohm = $&rfb2_min_mohm"
echo "rfb2_max_mohm = $&rfb2_max_mohm"
echo "irep_vref_na = $&irep_vref_na"
.endc
.end
