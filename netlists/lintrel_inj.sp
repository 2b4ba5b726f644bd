* Lintrel charge injection
.subckt lintrel_inj IN CAL CALREST INJEN EN VDD VSS

* select: NAND of INJEN and EN, then an inverter
xmsel_pa selb INJEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_pb selb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_na selb INJEN mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_nb mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_p sel selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_n sel selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate switches, four equal minimum devices
* The two gates are equal and driven in opposite senses, so at CAL's rest the channel charge
* that one device releases onto the plate the other takes up, and a toggle of INJEN
* moves no net charge. The PMOS carries the plate at rest, the NMOS near the bottom of CAL.
xmcal_n plate sel CAL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcal_p plate selb CAL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrest_n plate selb CALREST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrest_p plate sel CALREST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cinj, top plate on IN
* 1.3 um square: 4.2 fF nominal. The kit's edge term moves a plate this small by
* -21 % and +25 % at the low and high corners, against 11 % for the area term alone.
xcinj IN plate sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
.ends lintrel_inj
