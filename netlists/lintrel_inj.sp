* Lintrel charge injection
.subckt lintrel_inj IN CAL CALREST INJEN EN VDD VSS

* select: desel = NAND of INJEN and EN, sel its inverse
* xmsel_pm holds the stack's middle node at VDD while EN is low, so it never floats.
xmsel_pa desel INJEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_pb desel EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_na desel INJEN mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_nb mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_pm mid EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_p sel desel VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_n sel desel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS switch gates: cross-coupled NORs, so that gcal and grest are never high together
* At CAL's rest only the PMOS switches conduct, so the one turning on must lead the one turning
* off. Otherwise the plate floats for a gate delay and keeps the select edges' coupling.
* xmnr_h and xmnc_h hold each NOR's stack node low while its upper device is off.
xmnr_pa nr desel VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr_pb grest gcal nr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr_na grest desel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr_nb grest gcal VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr_h nr desel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_pa nc sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_pb gcal grest nc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_na gcal sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_nb gcal grest VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc_h nc sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate switches, four equal minimum devices
* The PMOS carries the plate at rest, the NMOS near the bottom of CAL.
xmcal_n plate sel CAL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcal_p plate gcal CAL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrest_n plate desel CALREST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrest_p plate grest CALREST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cinj, top plate on IN
* 1.23 um square: 3.81 fF nominal, 4.1 fF with the drawn plate's fringe. The kit's edge term
* moves a plate this small by -23 % and +27 % at the low and high corners, against 11 % for
* the area term alone.
xcinj IN plate sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
.ends lintrel_inj
