* lintrel_gain: AC-coupled charge-gain stage of the Lintrel channel (first cut, schematic)
*
* Job: Cc = 60 fF (3 MIM units) from OUTSF to the summing node x; a folded-cascode OTA with
* + at VREF and - at x drives OUT2; Cf2 = 20 fF (one more unit) and Mfb2 in parallel from
* OUT2 to x. Gain -Cc/Cf2 = -3 (OUT2 falls for a rising OUTSF); OUT2 sits at VREF at DC.
* The plan's Cc/Cf2 = 4 gave 177 mV/fC at tt, over the specification's 160: the chain's
* poles are faster than the plan's 0.70 shaping assumed (see docs/design-notes.md), so
* Cc is three units. The figures below from the block runs were taken with Cc = 4 units
* and the first input pair and top sources (design notes); the channel's figures with this
* netlist are those of the README's table (signoff run, schematic).
* Mfb2 (pfet_01v8_lvt, n-well on VREF, gate VFB2 from lintrel_replica) is the DC feedback:
* Rfb2 = 1/gds at VDS ~ 0, about 5 MOhm, t2 = Rfb2*Cf2 about 100 ns.
*
* Ports (in order):
*   OUTSF   in   follower output, rests near 0.9 V, signal rises
*   OUT2    out  to the discriminator, rests at VREF (- ~1 mV), swings 0 V .. ~1.6 V
*   VREF    in   1.10 V reference (10 kOhm source); OTA + input, well of Mfb2; draws no DC current
*   VFB2    in   gate of Mfb2, from lintrel_replica (about VREF - 0.33 V at tt)
*   IBGAIN  in   bias current 0.35 uA flowing into the pin (sunk by an nfet diode)
*   EN      in   static enable, high = on
*   VDD     supply 1.62 .. 1.98 V
*   VSS     ground
* Current: 4.2 uA from VDD at tt (tail 2.8, cascode branches 2 x 0.44, pbias 0.35, pcasc 0.17)
* plus the 0.35 uA pin current. EN low: pin clamped to VDD (the bench source's current loops
* back into VDD), every mirror gate at its rail, x and OUT2 held at VREF, no current.
*
* Key figures (schematic; decks in /work/runs/gain/, OUTSF from an ideal 0.9 V source, OUT2
* loaded with 15 fF; plain .lib sections, res/cap nominal):
*   run: /work/runs/gain/corners.sh /work/main/netlists (decks op_<c>.sp, ac_<c>.sp, step_<c>.sp)
*                         tt      ss_cold  ss_hot   ff_cold   (ss: plain ss section, cap nominal)
*   OUT2 - VREF (mV)      -1.04   -0.89    -1.12    -1.03     op, systematic (output-mirror Vds)
*   VFB2 (V)              0.768   0.582    0.763    0.760     op
*   Rfb2 = 1/gds (MOhm)   5.20    5.00     5.45     4.92      op, Mfb2 at VDS ~ 0
*   OTA gain own (dB)     51.8    51.2     49.0     52.0      op, gm_in/gout
*   OTA gain loaded (dB)  41.0    41.2     40.0     41.4      ac, -OUT2/x at 1 kHz, Rfb2 loading OUT2
*   GBW |A|=1 (MHz)       107     108      92       127       ac
*   loop crossover (MHz)  19.7    20.9     17.2     22.5      ac, |A*beta| = 1, beta = 20/116.6 = 0.17
*   phase margin (deg)    66      64       66       67        ac, at the loop crossover
*   step +50 mV: gain     3.88    3.97     3.89     3.85      step, peak at 19..23 ns
*   t2 from decay (ns)    102     100      106      98        step, 4 mV -> 1.47 mV (linear tail)
*   Rfb2*Cf2 (ns)         104     100      109      98        op x 19.97 fF
*   +1 V step: back within 2 mV of baseline 0.62..0.69 us after the step; from 8 us after it
*   OUT2 moves < 1e-8 V p-p; x peaks at 1.82 V (Mfb2's x junction to its VREF well conducts
*   briefly, VREF +8.5 mV for ~20 ns on the bench's 10 kOhm / 1 pF)
*   current from VDD (uA)  4.28   4.06     4.16     4.43      op
*   EN low (tt, enlow.sp): no current from VDD or VREF (2.6 pA), x = OUT2 = VFB2 = VREF.
*   Power-up (tt, pwrup.sp): OUT2 within 3 mV of its level 2.3 us after EN rises.
*
* Sizing: each amplifying or mirror device cites the gm/ID table row its size came from
* ([gmid DEVICE L=.. gm/ID=..], tools/gmid/*.csv), once for a group of identical units
* in the group's comment. EN switches, inverters and pull devices are minimum-size
* switches (W 0.42 um), and triode resistors and MOS capacitors are sized by their
* squares and area; none of those come from the gm/ID tables.
*
.subckt lintrel_gain OUTSF OUT2 VREF VFB2 IBGAIN EN VDD VSS

* ---- enable: ENB inverter, pin clamp, rail pulls -----------------------------------------
xinv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        ENB inverter, minimum size, static (no current with EN at a rail)
xinv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        ENB inverter, minimum size
xsw_pin IBGAIN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: clamps the pin to VDD, so the bench's pin source has a return and no node runs away
xsw_dio IBGAIN EN nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN high: closes the pin diode (gate to drain); carries only gate charge
xsw_nb nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: nfet mirror gates to VSS
xsw_pb pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: top-source gates to VDD
xsw_pc pcasc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: cascode gates to VDD
xsw_mir mir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: output-mirror gate to VSS
xsw_tail tail enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: tail (and through the pair the fold nodes) to VSS
xsw_x x EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: x to VREF; L=0.5 and VSG = -0.7 V when on-mode keep its leakage far below fA
xsw_out OUT2 EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: OUT2 to VREF (Mfb2 then has both ends at VREF)

* ---- bias: pin diode and nfet mirror units (w=1 l=2, 0.35 uA each) ------------------------
* unit nfet_01v8 w=1 l=2 at 0.35 uA/um [gmid nfet_01v8 L=2 gm/ID=18..20]: long L for matching
* and output resistance, VGS ~0.62 V leaves the tail >= 0.1 V above Vdsat.
* common centroid: pin diode in the middle of the 8 tail units, xmn_pb beside it
xmn_pin IBGAIN nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        pin diode, 0.35 uA
xmn_t1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 1 of 8: 8 x 0.35 = 2.8 uA, 1.4 uA a side for gm = 32 uS
xmn_t2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 2 of 8
xmn_t3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 3 of 8
xmn_t4 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 4 of 8
xmn_t5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 5 of 8
xmn_t6 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 6 of 8
xmn_t7 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 7 of 8
xmn_t8 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        tail unit 8 of 8
xmn_pb pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink of the pbias branch, 0.35 uA
xmn_pc pcasc nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink of the pcasc branch: l=4 gives ~0.17 uA (half a unit) to save current
*        [gmid nfet_01v8 L=4 gm/ID=18..20]; not matched, sets a bias level only

* ---- pfet bias diodes ------------------------------------------------------------------------
xmp_pb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        pbias diode, unit of the top sources, 0.175 uA/um [gmid pfet_01v8_lvt L=4 gm/ID=10];
*        common centroid in the middle of the 10 top-source units
xmp_pc pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        pcasc diode: narrow and long so it runs at ~0.4 uA/um [gmid pfet_01v8_lvt L=4 gm/ID=6..8]
*        and its VSG exceeds the cascodes' by ~0.3 V: top sources keep Vds ~0.3 V (Vdsat 0.18)

* ---- input pair: nfet_01v8 w=6 l=1, two units a side, 0.70 uA each ---------------------------
* 0.12 uA/um [gmid nfet_01v8 L=1 gm/ID=22]: near weak inversion for gm per uA. 12 um^2 a side
* for matching: with w=3 l=0.5 (3 um^2) the gain stage's offset was 4.1 mV rms and the
* threshold sigma 247 e (design notes). Four times the gate area raises Cin and so lowers
* the feedback factor (not measured again; rise 43 ns at ss_hot, signoff run). ABBA: p1 m1 m2 p2
xmi_p1 fold_l VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*        + input (VREF), unit A1
xmi_m1 fold_r x tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*        - input (x), unit B1; its drain folds on the OUT2 side
xmi_m2 fold_r x tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*        - input (x), unit B2
xmi_p2 fold_l VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*        + input (VREF), unit A2

* ---- top sources: pfet_01v8_lvt w=2 l=4 units, 5 a side (1.84 uA: 1.4 pair + 0.44 cascode) ----
* [gmid pfet_01v8_lvt L=4 gm/ID=10]: they carry more current than the pair, so their mismatch
* counts about 1.2 times at the input (their gm over the pair's); w=2 l=4, four times the
* area at the same W/L, halves their mismatch (was w=1 l=2);
* matched to xmp_pb; interdigitated L R L R ... with dummies
xmt_l1 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left top source unit 1 of 5
xmt_l2 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left unit 2 of 5
xmt_l3 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left unit 3 of 5
xmt_l4 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left unit 4 of 5
xmt_l5 fold_l pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left unit 5 of 5
xmt_r1 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right top source unit 1 of 5
xmt_r2 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right unit 2 of 5
xmt_r3 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right unit 3 of 5
xmt_r4 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right unit 4 of 5
xmt_r5 fold_r pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right unit 5 of 5

* ---- pfet cascodes: w=2 l=0.5 at 0.44 uA, 0.22 uA/um [gmid pfet_01v8_lvt L=0.5 gm/ID=14..16] ---
* short L keeps the fold-node pole (gm 6.4 uS over ~12 fF) near 90 MHz; matched pair
xmc_l mir pcasc fold_l VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        left cascode, feeds the output-mirror diode
xmc_r OUT2 pcasc fold_r VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
*        right cascode, drives OUT2

* ---- output mirror: nfet_01v8 w=1 l=2 at 0.44 uA [gmid nfet_01v8 L=2 gm/ID=18] --------------
* un-cascoded so OUT2 can fall to ~0.1 V; its Vds difference (0.63 vs 1.10 V) gives ~-1 mV of
* systematic OUT2 offset. Matched pair, side by side with dummies.
xmm_l mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        mirror diode
xmm_r OUT2 mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        mirror output, pulls OUT2 down

* ---- feedback ---------------------------------------------------------------------------------
xmfb2 OUT2 VFB2 x VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        Mfb2: same unit as the replica's device, n-well on VREF (no body effect, matched);
*        7.6 nA saturated current at its VSG, 0.0076 uA/um [gmid pfet_01v8_lvt L=2 gm/ID=18..20];
*        l=2 keeps DIBL low so 1/gds0 tracks the replica across corners (l=0.5 spread 2x more)
* MIM array: 4 identical units w=l=3.01 um (19.97 fF each), Cf2 and Cc's three in a row
* (Cc Cf2 Cc Cc), dummies at the ends; top plate on x (the quiet node), bottom plate on the driver
xcf2 x OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
*        Cf2, 20 fF
xcc1 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
*        Cc unit 1 of 3
xcc2 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
*        Cc unit 2 of 3
xcc3 x OUTSF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
*        Cc unit 3 of 3

* ---- wire loads -------------------------------------------------------------------------------
* wire load estimate, goes at layout
cw_x x VSS 3f
* wire load estimate, goes at layout
cw_tail tail VSS 2f
* wire load estimate, goes at layout
cw_fold_l fold_l VSS 2f
* wire load estimate, goes at layout
cw_fold_r fold_r VSS 2f
* wire load estimate, goes at layout
cw_mir mir VSS 2f
* wire load estimate, goes at layout
cw_nbias nbias VSS 3f
* wire load estimate, goes at layout
cw_pbias pbias VSS 3f
* wire load estimate, goes at layout
cw_pcasc pcasc VSS 2f
* wire load estimate, goes at layout
cw_enb enb VSS 2f
.ends lintrel_gain
