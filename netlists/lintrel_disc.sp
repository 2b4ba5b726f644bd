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
* buffer tail, 6 units: 2.4 uA; with 4 units the buffer lagged and the gain moved 2.7 % on firing
xmb_buf1 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf2 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf3 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf4 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf5 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_buf6 buftail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second-stage sink, 3 units: 1.2 uA, what xmp_gain2 gives with TRB at TRA
xmb_sink1 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_sink2 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_sink3 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input buffer: unity-gain follower from OUT2 to out2b
* The comparator's input pair steers its whole tail on a hit, and its gate charge then loaded
* the gain stage only while HIT fired. The follower's pair stays balanced whatever the
* comparator does, so OUT2 sees the same load with HIT quiet or firing.
* pair, 4 units a side, cross-coupled quad; w=3 l=1 at 0.3 uA [gmid nfet_01v8 L=1 gm/ID=24]:
* small, because the gain stage slews into these gates once a large hit cuts them off
* (w=4 gave 60 ns of rise at 8 fC and ss_hot with the drawn block, w=3 54 ns)
xmbuf_in1 bufmir OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in2 bufmir OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in3 bufmir OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_in4 bufmir OUT2 buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb1 out2b out2b buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb2 out2b out2b buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb3 out2b out2b buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbuf_fb4 out2b out2b buftail VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror, ABBA; strong inversion so its mismatch counts a quarter at the input [gmid pfet_01v8_lvt L=8 gm/ID=6]
xmbuf_la1 bufmir bufmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_la2 bufmir bufmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_lb1 out2b bufmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_lb2 out2b bufmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator pair, 4 units a side, cross-coupled quad
* w=6 l=1 at 0.3 uA [gmid nfet_01v8 L=1 gm/ID=24]: 24 um^2 a side for offset; w=8 slowed the 100 mV delay by 4 ns
xmin_a1 TRA out2b tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_a2 TRA out2b tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_a3 TRA out2b tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_a4 TRA out2b tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_b1 TRB VTH tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_b2 TRB VTH tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_b3 TRB VTH tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin_b4 TRB VTH tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparator load, ABBA; the trim DAC pulls on TRA (diode side, raises the threshold) and TRB
* gm/ID near 10 so its mismatch reaches the input divided by gm_n/gm_p; lvt keeps the pair
* saturated at 1.62 V [gmid pfet_01v8_lvt L=4 gm/ID=10]
xml_a1 TRA TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml_a2 TRA TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml_b1 TRB TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml_b2 TRB TRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis legs, a few percent of the load
* output-side leg while HIT is low [gmid pfet_01v8_lvt L=8 gm/ID=10]
xmhys_b TRB TRA hys_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhys_bsw hys_b HIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode-side leg while HIT is high
xmhys_a TRA TRA hys_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhys_asw hys_a o2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* small gate for a fast TRB; trips with TRB near TRA, so little systematic offset [gmid pfet_01v8_lvt L=0.5 gm/ID=8..10]
xmp_gain2 o2 TRB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* power-down pulls, minimum size
xmb_off IBDISC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbuf_moff bufmir EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* out2b high, so HIT stays low while EN rises
xmbuf_ooff out2b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_off TRA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1_off TRB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* o2 high, so o2b is low and hit_p sits at VDD
xmo2_off o2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lintrel_disc
