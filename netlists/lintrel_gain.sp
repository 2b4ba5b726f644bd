* Lintrel gain stage
.subckt lintrel_gain OUTSF OUT2 VREF VFB2 IBGAIN EN VDD VSS

* enable
* ENB inverter, minimum size
xinv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pin clamp: with EN low the pin source returns to VDD, so no node runs away
xsw_pin IBGAIN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pin diode switch, carries only gate charge
xsw_dio IBGAIN EN nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rail pulls, minimum size
xsw_nb nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_pb pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_pc pcasc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_mir mir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_tail tail enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x to VREF: l=0.5 and VSG -0.7 V when on keep its leakage far below a femtoampere
xsw_x x EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT2 to VREF, so Mfb2 has both ends at VREF
xsw_out OUT2 EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet bias units
* w=1 l=2 at 0.4 uA [gmid nfet_01v8 L=2 gm/ID=18..20]: long for matching and output
* resistance; VGS 0.62 V leaves the tail 0.1 V above Vdsat
* pin diode, 0.4 uA
xmn_pin IBGAIN nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, 8 units: 3.2 uA, 1.6 uA a side for gm 36 uS
xmn_t1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t4 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t6 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t7 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_t8 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias branch sink, 0.4 uA
xmn_pb pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pcasc branch sink: l=4 gives about half a unit [gmid nfet_01v8 L=4 gm/ID=18..20]
xmn_pc pcasc nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet bias diodes
* pbias diode, unit of the top sources [gmid pfet_01v8_lvt L=4 gm/ID=10]
xmp_pb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pcasc diode, narrow and long at 0.4 uA/um [gmid pfet_01v8_lvt L=4 gm/ID=6..8]: its VSG
* exceeds the cascodes' by 0.3 V, leaving the top sources 0.3 V of Vds
xmp_pc pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, ABBA
* w=6 l=1 at 0.70 uA [gmid nfet_01v8 L=1 gm/ID=22]: 12 um^2 a side for offset
xmi_p1 fold_l VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_m1 fold_r x tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_m2 fold_r x tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_p2 fold_l VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* top sources, interdigitated around xmp_pb
* w=2 l=4, 5 a side, 1.84 uA [gmid pfet_01v8_lvt L=4 gm/ID=10]: they carry more current than
* the pair, so the area is for their mismatch at the input
xmt_l1 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_l2 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_l3 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_l4 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_l5 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_r1 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_r2 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_r3 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_r4 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_r5 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes
* w=2 l=0.5 at 0.44 uA [gmid pfet_01v8_lvt L=0.5 gm/ID=14..16]: short, so the fold-node
* pole stays near 90 MHz
xmc_l mir pcasc fold_l VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_r OUT2 pcasc fold_r VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror
* w=1 l=2 at 0.44 uA [gmid nfet_01v8 L=2 gm/ID=18]: no cascode, so OUT2 can fall to 0.1 V;
* the Vds difference costs about -1 mV of systematic offset
xmm_l mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm_r OUT2 mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback
* Mfb2, the replica's unit, well on VREF: 7.6 nA saturated [gmid pfet_01v8_lvt L=2
* gm/ID=18..20]; l=2 keeps DIBL low so 1/gds tracks the replica over corners
xmfb2 OUT2 VFB2 x VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIM units w=l=3.01 (19.97 fF), top plate on x: Cf2 one unit, Cc three for a gain of 3
xcf2 x OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcc1 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcc2 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcc3 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends lintrel_gain
