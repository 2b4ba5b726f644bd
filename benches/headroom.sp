* headroom: saturation margins of every block at rest (review R2, R3)
*
* An operating point of the channel with {leak} (rows: 0 and 20 nA, every corner).
* The deck writes every MOS device's current, VDS and VDSAT (ngspice's show) to
* headroom_show.txt; the post script benches/headroom_post.py prints, over the
* devices meant to be saturated (conducting more than 1 nA, triode devices by
* design left out by name, with their reason in the script):
*   csa_sat_mv, sf_sat_mv, gain_sat_mv, rep_sat_mv, disc_sat_mv  least |VDS| - VDSAT, mV
*   min_sat_mv    the least of them (budget >= 50 mV at ss_cold with 20 nA)
* and this deck prints
*   krum_tail_vsd_mv   the Krummenacher tail's VSD, mV
*   outsf_headroom_mv  VDD - OUTSF at rest, mV
*   out1_v             OUT1 at rest, V (VKRUM plus the leakage shift)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include channel.inc
.csparam vddv={vdd}

.control
set num_threads=1
set width=400
op
let krum_tail_vsd_mv = (v(vdd) - v(xch.xcsa.tail_k))*1e3
let outsf_headroom_mv = (v(vdd) - v(xch.outsf))*1e3
let out1_v = v(xch.out1)
print krum_tail_vsd_mv outsf_headroom_mv out1_v
show m : id vds vdsat > headroom_show.txt
.endc
.end
