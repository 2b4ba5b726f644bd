* Lintrel source follower
.subckt lintrel_sf OUT1 OUTSF IBSF EN VDD VSS

* enable inverter
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin diode and 1:1 copy, side by side with dummies
* L=4 for matching; 0.27 uA/um with the pin shunt [gmid nfet_01v8 L=4 gm/ID=16..18]
xmn_diode IBSF IBSF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_mir pbias_sf IBSF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror 1:10, diode in the middle of the ten sources
* moderate inversion for a 0.1 V Vdsat under OUTSF [gmid pfet_01v8_lvt L=2 gm/ID=12..14]
xmp_diode pbias_sf pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src1 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src2 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src3 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src4 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src5 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src6 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src7 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src8 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src9 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_src10 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower in its own n-well, body on source; four units of w=2, drawn as one device of four fingers
* lvt near gm/ID 14 keeps VSG near 0.43 V, so OUTSF clears VDD at 1.62 V [gmid pfet_01v8_lvt L=0.5 gm/ID=14]
xmsf1 VSS OUT1 OUTSF OUTSF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf2 VSS OUT1 OUTSF OUTSF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf3 VSS OUT1 OUTSF OUTSF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf4 VSS OUT1 OUTSF OUTSF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls
xmn_off IBSF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_off pbias_sf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_outsf_off OUTSF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lintrel_sf
