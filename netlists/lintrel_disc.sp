* Lintrel discriminator
.subckt lintrel_disc OUT2 VTH HIT IBDISC TRA TRB MASK EN VDD VSS

* enable inverter, minimum size
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias units, interdigitated with the pin diode in the middle
* w=1 l=2 at 0.4 uA [gmid nfet_01v8 L=2 gm/ID=18]: Vdsat 0.1 V leaves each tail 0.3 V of margin at 1.62 V
xmb_diode IBDISC IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator tail, 6 units: 2.4 uA
xmb_tail1 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_tail2 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_tail3 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_tail4 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_tail5 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_tail6 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower tail, 6 units: 2.4 uA; with 4 units the follower lagged and the gain moved 2.7 % on firing
xmb_buf1 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf2 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf3 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf4 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf5 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf6 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second-stage sink, 2 units: 0.8 uA, so xmp_gain2 trips with cb well above ca and cb swings little
xmb_sink1 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_sink2 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input follower from OUT2 to TRB
* The comparator's input pair steers its whole tail on a hit; the follower's pair stays
* balanced, so OUT2 sees the same load with HIT quiet or firing.
* The trim DAC sinks from TRA (mirror diode) and TRB (output): a current difference offsets
* the follower by (ITRA - ITRB)/gm and leaves the comparator's fast nodes free of the DAC.
* pair, 4 units a side, cross-coupled quad; w=3 l=1 at 0.3 uA [gmid nfet_01v8 L=1 gm/ID=24]:
* small, because the gain stage slews into these gates once a large hit cuts them off
xmbuf_in1 TRA OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in2 TRA OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in3 TRA OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in4 TRA OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb1 TRB TRB buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb2 TRB TRB buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb3 TRB TRB buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb4 TRB TRB buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror, ABBA; strong inversion so its mismatch counts a quarter at the input [gmid pfet_01v8_lvt L=8 gm/ID=6]
xmbuf_la1 TRA TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=8.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_la2 TRA TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=8.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_lb1 TRB TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=8.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_lb2 TRB TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=8.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator pair, 4 units a side, cross-coupled quad
* w=1.5 l=4 at 0.3 uA [gmid nfet_01v8 L=4 gm/ID=18]: 24 um^2 a side for offset, narrow so that
* little drain sits on cb
xmin_a1 ca TRB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_a2 ca TRB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_a3 ca TRB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_a4 ca TRB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_b1 cb VTH tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_b2 cb VTH tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_b3 cb VTH tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin_b4 cb VTH tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* comparator load, ABBA [gmid pfet_01v8_lvt L=4 gm/ID=4]
* 7 um^2 of gate at ca, because 64 um^2 there put the mirror pole near 3.5 MHz; the low gm/ID
* keeps its mismatch near a quarter at the input
xml_a1 ca ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_a2 ca ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_b1 cb ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_b2 cb ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage [gmid pfet_01v8_lvt L=0.5 gm/ID=12]
xmp_gain2 o2 cb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter, l=0.5 limits its crossing current while o2 slews
xminv_p o2b o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_n o2b o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR with ENB and MASK drives HIT; series pull-ups wider for an even edge into 10 fF
xmhit_p1 hit_p o2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmhit_p2 hit_q enb hit_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmhit_p3 HIT MASK hit_q VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmhit_n HIT o2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhit_off HIT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhit_mask HIT MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hit_q low while EN is low, where MASK high would leave it floating
xmhit_qoff hit_q enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down pulls, minimum size
xmb_off IBDISC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbuf_moff TRA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TRB high, so HIT stays low while EN rises
xmbuf_ooff TRB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_off ca EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1_off cb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* o2 high, so o2b is low and hit_p sits at VDD
xmo2_off o2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lintrel_disc
