* lintrel_replica: bias of the gain stage's feedback transistor Mfb2 (first cut, schematic)
*
* Job: a diode-connected replica of Mfb2 (pfet_01v8_lvt w=1 l=2, source and n-well on VREF)
* carries Irep = IREP/70 (about 7.6 nA) into an on-chip nfet divider, so VFB2 = VREF - VSG(Irep)
* follows VREF with no fixed step below it, and Mfb2 (same unit, same VSG) has
* Rfb2 = 1/gds0 ~ k*UT/Irep ~ 5 MOhm (k ~ 1.4 from DIBL of the replica at VSD ~ 0.3 V; k falls
* as T rises, which partly cancels UT's rise: Rfb2 within +-6 % over the four corners).
* Divider: IREP (0.5 uA into the pin, R4) into 7 nfet units in parallel; the sink is 10 of the
* same units in series (w/l 1/20): ratio 7 x 10 = 70. The sink's Vds is VFB2 (>= 0.38 V).
*
* Ports (in order):
*   VREF   in   1.10 V reference (10 kOhm source, shared): sources the replica current, 7.6 nA
*   VFB2   out  gate bias of Mfb2, about VREF - 0.33 V at tt, VREF - 0.52 V at ss_cold
*   IREP   in   bias current 0.5 uA flowing into the pin (sunk by the divider diode)
*   EN     in   static enable, high = on
*   VDD    supply 1.62 .. 1.98 V
*   VSS    ground
* Current: 7.6 nA from VREF, no current from VDD at tt besides the 0.5 uA pin current (to VSS).
* EN low: pin clamped to VDD (the bench source's current loops back into VDD), divider gates
* to VSS, VFB2 pulled to VREF (replica VSG = 0): no current, no floating node.
*
* Key figures (schematic; bench benches/replica.sp, VREF swept 0.9 .. 1.3 V, plain .lib
* sections, res/cap nominal):
*   run: cd benches && ngspice -b replica.sp (tt); other corners with the .lib line and .temp
*   changed (copies in /work/runs/gain/bench/benches/replica_<corner>.sp)
*                           tt      ss_cold  ss_hot   ff_cold
*   vfb2_min_v              0.569   0.382    0.563    0.561     at VREF = 0.9 V
*   vds_sink_min_mv         569     382      563      561       stack Vds (= VFB2)
*   vds_sink_top_min_mv     491     314      477      492       top unit of the stack
*   rfb2_min_mohm           5.17    4.97     5.42     4.89
*   rfb2_max_mohm           5.23    5.06     5.58     4.95
*   irep_vref_na            7.60    7.43     7.61     7.61      at VREF = 1.1 V
*
* Sizing: each amplifying or mirror device cites the gm/ID table row its size came from
* ([gmid DEVICE L=.. gm/ID=..], tools/gmid/*.csv), once for a group of identical units
* in the group's comment. EN switches, inverters and pull devices are minimum-size
* switches (W 0.42 um), and triode resistors and MOS capacitors are sized by their
* squares and area; none of those come from the gm/ID tables.
*
.subckt lintrel_replica VREF VFB2 IREP EN VDD VSS

* ---- enable --------------------------------------------------------------------------------
xinv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        ENB inverter, minimum size, static
xinv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        ENB inverter, minimum size
xsw_pin IREP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: clamps the pin to VDD so the bench's pin source has a return
xsw_dio IREP EN ndiv VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN high: closes the divider diode (gate to drain); carries only gate charge
xsw_nd ndiv enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: divider gates to VSS
xsw_fb VFB2 EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*        EN low: VFB2 to VREF; EN high: VSG = -0.7 .. -1.1 V, leakage far below the 7.6 nA

* ---- replica of Mfb2 -----------------------------------------------------------------------
xmrep VFB2 VFB2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        same unit as Mfb2 in lintrel_gain, well on VREF; 7.6 nA = 0.0076 uA/um
*        [gmid pfet_01v8_lvt L=2 gm/ID=18..20], weak inversion; VSG 0.33 V tt, 0.52 V ss_cold

* ---- divider 70:1, nfet_01v8 units w=1 l=2 -----------------------------------------------------
* diode units at 73 nA each, 0.073 uA/um [gmid nfet_01v8 L=2 gm/ID=22]; the series stack is the
* same unit, so the ratio holds in any inversion level. common centroid: the 10 stack units
* interleaved with the 7 diode units in one row, dummies at the ends.
xmd1 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 1 of 7
xmd2 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 2 of 7
xmd3 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 3 of 7
xmd4 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 4 of 7
xmd5 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 5 of 7
xmd6 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 6 of 7
xmd7 IREP ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        divider diode unit 7 of 7
xms1 VFB2 ndiv s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 1 of 10 (top: takes most of the Vds, saturated)
xms2 s1 ndiv s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 2 of 10
xms3 s2 ndiv s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 3 of 10
xms4 s3 ndiv s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 4 of 10
xms5 s4 ndiv s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 5 of 10
xms6 s5 ndiv s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 6 of 10
xms7 s6 ndiv s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 7 of 10
xms8 s7 ndiv s8 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 8 of 10
xms9 s8 ndiv s9 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 9 of 10
xms10 s9 ndiv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*        sink stack unit 10 of 10

* ---- VFB2 filter ----------------------------------------------------------------------------
xcfb VFB2 VREF sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
*        20 fF (one MIM unit) from VFB2 to VREF: keeps VSG steady when VREF moves and damps the
*        kick that Mfb2's gate capacitance couples into VFB2 (replica impedance ~5 MOhm)

* ---- wire loads -----------------------------------------------------------------------------
* wire load estimate, goes at layout
cw_ndiv ndiv VSS 3f
* wire load estimate, goes at layout
cw_enb enb VSS 2f
* wire load estimate, goes at layout
cw_s1 s1 VSS 2f
.ends lintrel_replica
