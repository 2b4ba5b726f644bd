* lintrel_csa: charge-sensitive preamplifier with Krummenacher feedback (Lintrel channel, block 1)
*
* Job: integrates the sensor charge on Cf1 = 22 fF; OUT1 rises by Q/Cf1 = 45 mV/fC for
* electrons (current drawn out of IN). Folded cascode with NMOS input; a degenerated
* pfet_01v8_lvt Krummenacher pair returns OUT1 to VKRUM with tf = Cf1/Gf for small
* signals, at the constant current IFF/10 - Ileak for large ones, and supplies the
* sensor leakage at DC (design-review R1, R2, R4, R9).
*
* Ports (in order):
*   IN     in/out  sensor node, rests at VGS of the input device (0.62 V tt)
*   OUT1   out     0.35 V rest (VKRUM + offset), +45 mV/fC, swing to 1.2 V and more at tt
*   VKRUM  in      0.35 V reference of the Krummenacher pair (gates only, no DC current)
*   IBCSA  in      1.0 uA bias current flowing into the pin (NMOS diode, mirrored)
*   IFF    in      0.6 uA flowing into the pin, divided 10:1 on chip to the 60 nA tail
*   EN     in      static enable, high = on; low: every mirror off, no node floats, no current
*   VDD, VSS       supply 1.62 .. 1.98 V
*
* The block figures below were taken in the block's own decks before the changes of
* docs/design-notes.md, notes 7 to 10 and 16 (the pb filter, no NMOS cascode under OUT1, a wider
* Krummenacher mirror, Cf1 = 22 fF); they are kept as the block's history. The channel's figures with
* this netlist are those of the README's table (signoff run, schematic).
* Currents (tt, schematic): input 10.2 uA, folded branch 1.37 uA, bias branches 1.0 uA,
*   Krummenacher 0.12 uA; VDD current 12.7 uA at tt (plus the 1.62 uA of the IBCSA and IFF pins).
* Key figures (schematic, runs in /work/runs/csa, deck named, corner tt unless said):
*   DC, closed loop (runs/csa/fop_*.sp, .op): IN 0.616 V, OUT1 0.356 V at leak 0 and
*     0.479 V at 20 nA (shift 123 mV); ss_cold 0.355/0.468 V, ss_hot 0.355/0.489 V,
*     ff_cold 0.357/0.469 V
*   gm1 206 uS (gm/ID 20.3 at 10.18 uA); open-loop gain 79.6 dB (runs/csa/clac.sp, .ac,
*     |v(out1)/v(in)| at 10 Hz); closed-loop 1/Gf 7.89 MOhm, tf 155 ns small-signal (clac.sp)
*   Krummenacher (benches/krum.sp): gf_ns 122.8, plateau_na 62.1, sign_ok 1 at tt;
*     ss_cold 131.0/58.6, ss_hot 112.3/60.4, ff_cold 135.7/63.3 (gf_ns/plateau_na)
*   4 fC (runs/csa/fin_tt_4f.sp, .tran): 50.5 mV/fC, injection to 90% 8.5 ns, one extremum
*     (no ringing); 80%->20% fall time constant 92 ns (large-signal, see design notes)
*   30 fC: OUT1 clips at 1.66 V, returns at 2.6 V/us (0.9 -> 0.6 V) with leak 0 and
*     1.76 V/us with 20 nA (fin_tt_30f*.sp)
*   headroom ss_cold (1.62 V, -20 C, 20 nA): least Vds - Vdsat 85 mV (xm_fs*), Krummenacher
*     tail VSD 0.43 V (runs/csa/fop_ss_-20_20n.sp)
*   EN low (fopen.sp): own VDD current 20 pA, IN/OUT1 at VSS, fold/pb/casc_p/pf at VDD
*
* Cf1 orientation: the MIM top plate (first terminal) is on IN, the bottom plate on OUT1.
*   The bottom plate (metal 3) carries the larger parasitic to substrate; on OUT1, which the
*   amplifier drives, it is only load, while on IN it would add to Cdet (ENC, feedback factor).
*
* Net names: fold (folding node), casc_p (PMOS cascode gate), bn/pb (NMOS/PMOS bias
*   lines), pbf/pbm (the filtered pb line and its resistor's middle), ffg/pf (IFF divider lines), tail_k
*   (Krummenacher tail, also the pair's n-well), ks_v/ks_o (pair sources), rv_m/ro_m
*   (middle of the degeneration), km_d (Krummenacher mirror diode), enb (EN inverted).
* Sizes cite tools/gmid/<device>.csv rows as [gmid device L gm/ID]; "sim" where the row
*   is off the table's grid and the figure is the simulated operating point at tt.
*
* Sizing: each amplifying or mirror device cites the gm/ID table row its size came from
* ([gmid DEVICE L=.. gm/ID=..], tools/gmid/*.csv), once for a group of identical units
* in the group's comment. EN switches, inverters and pull devices are minimum-size
* switches (W 0.42 um), and triode resistors and MOS capacitors are sized by their
* squares and area; none of those come from the gm/ID tables.
*
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS
*
* ---- enable: enb = not EN (static CMOS inverter, no current) ----
xm_inv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter pull-up, minimum size, static
xm_inv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter pull-down, minimum size, static
*
* ---- IBCSA 1.0 uA: pin diode of 4 unit devices, 0.25 uA each ----
* one unit nfet W=0.42 L=1 for every bn mirror (xm_ib*, xm_fs*, xm_pbs*, xm_cps):
* gm/ID 18 at 0.6 uA/um [gmid nfet_01v8 L=1 gm/ID=18], VGS 0.63 V, Vdsat 0.09 V so the
* folded sink fits under OUT1 = 0.35 V; common centroid, all 13 units in one row with dummies
xm_ib1 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib2 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib3 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ib4 IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bn_on IBCSA EN bn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN pass switch from the pin diode to the bn line (no DC current through it)
xm_bn_off bn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: bn to VSS, every NMOS mirror off; L=0.5 for low leakage
*
* ---- folded-branch sink: 6 units = 1.5 uA nominal, drains on OUT1 ----
xm_fs1 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs2 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs3 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs4 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs5 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fs6 OUT1 bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* no NMOS cascode: with OUT1 resting at 0.35 V, a cascode left the sink in triode at ss_cold
* (-58 mV of Vds - Vdsat) and its gate line's noise reached OUT1 (400 e at ss_cold); the sink
* alone keeps 0.25 V of VDS, and the open-loop gain gm1 x ro(sink) stays above 60 dB
*
* ---- pb line: 2 units (0.5 uA) into the PMOS diode ----
xm_pbs1 pb bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pbs2 pb bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pbd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode, unit of xm_fsrc*: 0.5 uA, gm/ID 10 at 0.5 uA/um [gmid pfet_01v8 L=2 gm/ID=10]; common centroid with xm_fsrc*
xm_pb_off pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: pb to VDD, PMOS mirrors off
*
* ---- pb noise filter: the reference chain (pin diode, xm_pbs*, xm_pbd) is copied x23 into
* the folding node; unfiltered it gave 170 e of the channel's 279 e at tt (design notes).
* A long triode nfet_01v8 (gate on VDD, VGS 1.0 to 1.2 V at every corner) of about 0.7 MOhm
* and an 850 fF MOS capacitor to VDD make a low-pass near 0.25 MHz, below the shaper's band.
* (A pfet with its gate on VSS turned off at ss_cold, where pb sits at 0.43 V: design notes.)
xm_pbr1 pbm VDD pb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_pbr2 pbf VDD pbm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* filter resistor, two W=0.5 L=20 units in series (the longest bin that models well at ss,
* note 4), triode, no DC current through them: 80 squares at Vov ~0.5 V
xm_pbc VDD pbf VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* filter capacitor, inverted pfet (VSG ~0.7 V > |Vt|), about 850 fF of gate (8.5 fF/um^2);
* sized by area, not from the gm/ID tables
xm_pbf_off pbf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: pbf to VDD
*
* ---- folded current source: 23 units of xm_pbd = 11.5 uA (input 10 + folded 1.5) ----
* gm/ID 10 [gmid pfet_01v8 L=2 gm/ID=10]: low gm (its noise adds (gm2/gm1)^2 = 0.25 of the
* input's white noise) at Vdsat 0.17 V; VSD 0.33 V at tt, 0.27 V at ss_cold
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
xm_fold_off fold EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: fold to VDD
*
* ---- input device ----
xm_in fold IN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input: 10.2 uA, gm 206 uS (>= 150), gm/ID 20 at 0.64 uA/um [gmid nfet_01v8 L=0.5 gm/ID=20]; L=0.5 and W=16 (Cgs about 45 fF, near Cdet/3) for 1/f; split into fingers at layout
xm_in_off IN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: IN to VSS; off when EN high (leak < 1 pA at tt), L=0.5 for low leakage
*
* ---- PMOS cascode (folded branch) ----
xm_pc OUT1 casc_p fold VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS cascode, 1.37 uA: gm/ID 17 (sim) [gmid pfet_01v8 L=0.5 gm/ID=14..18], gm 24 uS puts the fold pole near 130 MHz
xm_out_off OUT1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: OUT1 to VSS
*
* ---- cascode gate biases ----
xm_cps casc_p bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* casc_p branch sink, one unit, 0.25 uA
xm_cpd casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* casc_p diode: long, gm/ID 4 (sim, beyond [gmid pfet_01v8 L=8 gm/ID=6]); VSG 1.36 V = VSG(xm_pc) + 0.33 V across xm_fsrc*
xm_cp_off casc_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: casc_p to VDD
xm_cpc VDD casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* casc_p filter capacitor, inverted pfet, about 850 fF: with the diode's 1/gm it keeps the
* branch's noise out of the cascode's gate above about 0.2 MHz
*
* ---- feedback capacitor Cf1 = 22 fF: top plate on IN (see header) ----
* 2 fF/um^2 x (3.17 + 0.15)^2 um^2 = 22.0 fF at the nominal cap corner. The plan's 20 fF
* gave 161 mV/fC at ff_cold with 20 nA (low cap corner), over the specification's 160;
* 22 fF centres the corners' spread (design notes). One unit, alone in this block.
xcf1 IN OUT1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
*
* ---- IFF 0.6 uA divided 10:1: 10 unit diodes, 1 unit output = 60 nA ----
* unit nfet W=0.5 L=20: 60 nA, gm/ID 11 (sim, [gmid nfet_01v8 L=8 gm/ID=12] made longer),
* near strong inversion; W=0.5, not 0.42: with 0.42 um the ss operating point failed (NaN)
* common centroid: 11 units in one row, output unit in the middle, dummies at the ends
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
xm_ffo pf ffg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* divider output unit: 60 nA into the PMOS diode
xm_ffg_on IFF EN ffg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN pass switch to the divider output gate (no DC current)
xm_ffg_off ffg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: ffg to VSS
xm_pfd pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail mirror diode, 60 nA: gm/ID 10 at 0.15 uA/um [gmid pfet_01v8_lvt L=4 gm/ID=10]; matched to xm_kt
xm_pf_off pf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: pf to VDD, tail off
*
* ---- Krummenacher feedback (R1 sign): current into IN rises with OUT1 - VKRUM ----
* tail 60 nA; pair pfet_01v8_lvt in its own n-well on tail_k; each side degenerated by two
* triode pfet_01v8_lvt in series with their gates on VKRUM: Vov of the degeneration is then
* the pair's VSG + IR drop - |Vt|, which tracks the pair (same device); R about 2.2 MOhm a side
* at balance; Gf = 123 nS at tt (krum.sp); short devices keep the source-node RC out of the
* 1 MHz band (Gf flat within 4% to 1 MHz)
xm_kt tail_k pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail 60 nA = IFF/10, gm/ID 10 [gmid pfet_01v8_lvt L=4 gm/ID=10], Vdsat 0.16 V; VSD 0.43 V at ss_cold with 20 nA
xm_kt_off tail_k enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: tail_k to VSS so the pair and its well do not float
xm_rv2 rv_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, VKRUM side, triode (VSD 0.04 V, Vdsat 0.20 V at tt)
xm_rv1 ks_v VKRUM rv_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, VKRUM side, triode
xm_ro2 ro_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, OUT1 side, triode; matched to xm_rv2
xm_ro1 ks_o VKRUM ro_m tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* degeneration, OUT1 side, triode; matched to xm_rv1
xm_kv IN VKRUM ks_v tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, VKRUM side: its DRAIN FEEDS IN; 30 nA, gm/ID 12.6 [gmid pfet_01v8_lvt L=4 gm/ID=12..14], VSG 0.55 V; common centroid ABBA with xm_ko
xm_ko km_d OUT1 ks_o tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, OUT1 side: drain into the NMOS mirror; same size as xm_kv
* NMOS mirror 1:1, takes the OUT1-side current from IN; each side two L=2 units in series
* (a composite L=4, the lower one in triode); nfet_01v8_lvt so the diode (0.45 V) leaves
* xm_ko its VSD; gm/ID 21 [gmid nfet_01v8_lvt L=4 gm/ID=20..22]: moderate inversion, chosen
* for speed (mirror pole above 5 MHz); a 2 x L=20 mirror (strong inversion) lagged 72 deg at 1 MHz
* and made a 43 % undershoot (design notes); common centroid ABBA with the xm_km pair
xm_kd1 km_d km_d kd_m VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_kd2 kd_m km_d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_km1 IN km_d km_m VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_km2 km_m km_d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* wire load estimate, goes at layout
cw_fold fold VSS 3f
cw_tail_k tail_k VSS 3f
cw_km_d km_d VSS 2f
cw_ks_v ks_v VSS 2f
cw_ks_o ks_o VSS 2f
cw_pb pb VSS 2f
cw_pbf pbf VSS 3f
cw_pbm pbm VSS 1f
cw_casc_p casc_p VSS 2f
cw_pf pf VSS 2f
.ends lintrel_csa
