* Lintrel charge-sensitive preamplifier
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS

* enable inverter, minimum size
xm_inv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bn mirror units, one row with dummies
* w=0.42 l=1 at 0.25 uA [gmid nfet_01v8 L=1 gm/ID=18]: Vdsat 0.09 V, so the sink fits under OUT1
* pin diode, 4 units
xm_ib1 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib2 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib3 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib4 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pin to bn pass switch, gate charge only
xm_bn_on IBCSA EN bn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bn off, l=0.5 for low leakage
xm_bn_off bn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folded sink, 6 units (1.5 uA)
* No NMOS cascode: stacked under OUT1's 0.35 V it left the sink in triode at ss_cold.
xm_fs1 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs2 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs3 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs4 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs5 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs6 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pb line, 2 units (0.5 uA)
xm_pbs1 pb bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pbs2 pb bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pb diode, a unit of the folded source [gmid pfet_01v8 L=2 gm/ID=10]
xm_pbd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pb off
xm_pb_off pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pb filter
* The pb reference is copied 23 times into the folding node, so its noise is cut near
* 0.25 MHz by about 0.7 MOhm and 850 fF. The resistor is two long nfets with gates on VDD,
* which stay in triode at every corner; a pfet with its gate on VSS turned off at ss_cold.
* resistor, two w=0.5 l=20 units (the longest bin that models well at ss)
xm_pbr1 pbm VDD pb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_pbr2 pbf VDD pbm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* capacitor, inverted pfet, 100 um^2
xm_pbc VDD pbf VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pbf off
xm_pbf_off pbf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folded source, 23 units of xm_pbd (11.5 uA)
* gm/ID 10 [gmid pfet_01v8 L=2 gm/ID=10]: gm2/gm1 about 0.56, the power ratio of its white
* noise to the input device's at the input; VSD 0.33 V at tt, 0.27 V at ss_cold
xm_fsrc1 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc2 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc3 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc4 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc5 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc6 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc7 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc8 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc9 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc10 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc11 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc12 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc13 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc14 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc15 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc16 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc17 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc18 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc19 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc20 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc21 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc22 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fsrc23 fold pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fold off
xm_fold_off fold EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input device, fingers at layout
* 10.2 uA, gm 206 uS, gm/ID 20 [gmid nfet_01v8 L=0.5 gm/ID=20]; L=0.5 and Cgs near Cdet/3 for 1/f
xm_in fold IN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* IN off, l=0.5 for low leakage
xm_in_off IN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascode
* 1.37 uA, gm/ID 17 (sim) [gmid pfet_01v8 L=0.5 gm/ID=14..18]: gm 24 uS, fold pole near 130 MHz
xm_pc OUT1 casc_p fold VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OUT1 off
xm_out_off OUT1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate bias
* sink, one bn unit (0.25 uA)
xm_cps casc_p bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode, gm/ID 4 (sim, past [gmid pfet_01v8 L=8 gm/ID=6]): VSG 1.36 V leaves 0.33 V across xm_fsrc*
xm_cpd casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* casc_p off
xm_cp_off casc_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* filter capacitor, inverted pfet, 100 um^2
xm_cpc VDD casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias start-up
* Both filter capacitors hold pbf and casc_p at VDD after power-up or EN, which left the
* folded source off for 2 us. A replica of one source unit and the cascode senses that
* against one bn unit (half its current) and pulls both lines down until it conducts.
* replica, a source unit and a cascode
xm_su_src sense_m pbf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_su_casc sense casc_p sense_m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink, one bn unit (0.25 uA)
xm_su_sink sense bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense off
xm_su_off sense EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick inverter, minimum size
xm_kick_p kick sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kick_n kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line pull-downs, l=4 limits them to a few uA
xm_kick_pbf pbf kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kick_cp casc_p kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IN start-up
* IN starts at VSS, and the Krummenacher plateau alone took 3 us to charge the sensor. A
* replica of the input device (its current density against 0.1 uA) senses IN 45 mV or
* more under its rest level at every corner, and xm_il_feed then charges IN from VDD.
* At rest in_low sits near VSS and xm_il_feed is off with VGS -0.6 V.
* reference, about 0.1 uA from pb
xm_il_ref in_low pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica, L of the input device
xm_il_sense in_low IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed, l=4 limits it to a few uA
xm_il_feed VDD in_low IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in_low off
xm_il_off in_low enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cf1, 22 fF, alone
* Top plate on IN: the bottom plate carries the larger parasitic, which OUT1 drives.
* 2 fF/um^2 x (3.17 + 0.15)^2 um^2; 20 fF gave 161 mV/fC at ff_cold with 20 nA
xcf1 IN OUT1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17

* IFF divider, 10:1, one row with the output unit in the middle
* w=0.5 l=20 at 60 nA, gm/ID 11 (sim) [gmid nfet_01v8 L=8 gm/ID=12]; w=0.42 gave NaN at ss
xm_ff1 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff2 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff3 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff4 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff5 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff6 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff7 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff8 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff9 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ff10 IFF IFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output unit, 60 nA
xm_ffo pf ffg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pin to ffg pass switch, gate charge only
xm_ffg_on IFF EN ffg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ffg off
xm_ffg_off ffg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail diode, 60 nA, matched to xm_kt [gmid pfet_01v8_lvt L=8 gm/ID=10] made longer
xm_pfd pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pf off
xm_pf_off pf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Krummenacher feedback
* The current into IN rises with OUT1 - VKRUM. The pair sits in its own n-well on tail_k.
* Each side is degenerated by two triode lvt devices with gates on VKRUM, so the
* degeneration tracks the pair.
* tail, 60 nA, Vdsat 0.16 V; l=10 for a tail that matches from part to part
* [gmid pfet_01v8_lvt L=8 gm/ID=10] made longer
xm_kt tail_k pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail_k off, so the pair and its well never float
xm_kt_off tail_k enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, VKRUM side
xm_rv2 rv_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rv1 ks_v VKRUM rv_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, OUT1 side
* Shorter than the VKRUM side (l=3 against 6): below VKRUM this side saturates at a
* higher current, so about 30 nA still leaves IN where a mismatch could otherwise cancel
* the pull and hold OUT1 at VSS. The balance moves OUT1 about 100 mV above VKRUM.
xm_ro2 ro_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ro1 ks_o VKRUM ro_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, two l=2 units in series a side, ABBA
* 30 nA a side, gm/ID 12.6 as a composite L=4 [gmid pfet_01v8_lvt L=4 gm/ID=12..14], VSG 0.55 V
* VKRUM side, drain on IN
xm_kv1 kv_m VKRUM ks_v tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kv2 IN VKRUM kv_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT1 side, drain on the mirror
xm_ko1 ko_m OUT1 ks_o tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ko2 km_d OUT1 ko_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror 1:1, two w=0.42 l=1 units in series a side, BAAB
* lvt, so the diode (0.43 V) leaves xm_ko* their VSD; gm/ID 24 (sim) [gmid nfet_01v8_lvt L=2 gm/ID=22..24]
* The mirror's pole sets how OUT1 lands after a hit, so its gate area is as small as
* krum_below_mc allows: w=0.7 l=1.4 units fired HIT a second time after 30 fC with leakage.
xm_kd1 km_d km_d kd_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kd2 kd_m km_d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_km1 IN km_d km_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_km2 km_m km_d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror keep-alive
* On a large hit the OUT1 side turns off and km_d sags, and the mirror then lagged when
* OUT1 came back, so OUT1 undershot and fired HIT again. When the mirror carries less than
* about 9 nA (its rest is 20 to 30 nA), ka_sense rises and ka_feed holds km_d there;
* ka_comp puts the same current into the tail, which the VKRUM side passes to IN, so the
* plateau keeps its Iff - Ileak. At rest every device here is off but the sense pair.
* copy of the mirror
xm_ka_copy ka_sense km_d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reference from pf, 26 nA
xm_ka_ref ka_sense pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ka_sense off
xm_ka_off ka_sense enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feed into km_d, its current taken through ka_diode
xm_ka_feed ka_g ka_sense km_d VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ka_diode ka_g ka_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the same current into the tail, minimum size so that ka_g holds little charge
xm_ka_comp tail_k ka_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lintrel_csa
