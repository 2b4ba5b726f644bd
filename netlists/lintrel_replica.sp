* Lintrel replica bias of Mfb2
.subckt lintrel_replica VREF VFB2 IREP EN VDD VSS

* enable inverter and pulls
xinv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp the pin to VDD while off, so the pin source has a return
xsw_pin IREP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_dio IREP EN ndiv VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_nd ndiv enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VFB2 to VREF while off; on, its leakage is far below the 7.6 nA replica current
xsw_fb VFB2 EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica of Mfb2, same unit, source and n-well on VREF
* 7.6 nA, weak inversion [gmid pfet_01v8_lvt L=2 gm/ID=18..20]
xmrep VFB2 VFB2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider 70:1, 7 diode units against a 10-unit series sink, interleaved in one row
* same unit in both, so the ratio holds at any inversion level [gmid nfet_01v8 L=2 gm/ID=22]
xmd1 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd7 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1 VFB2 ndiv s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 s1 ndiv s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 s2 ndiv s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 s3 ndiv s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 s4 ndiv s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 s5 ndiv s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7 s6 ndiv s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8 s7 ndiv s8 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms9 s8 ndiv s9 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms10 s9 ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VFB2 filter, one MIM unit to VREF
* holds VSG when VREF moves and damps the kick of Mfb2's gate capacitance
xcfb VFB2 VREF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends lintrel_replica
