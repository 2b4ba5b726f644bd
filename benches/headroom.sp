* headroom: saturation margins at rest
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=0 leak=0
.include blocks.inc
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
