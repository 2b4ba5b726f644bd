* lintrel_sf: source-follower buffer of the Lintrel channel (OUT1 -> OUTSF, drives Cc)
*
* A pfet_01v8_lvt follower in its own n-well with body tied to source (no body
* effect), drain to VSS, biased by a 2.5 uA PMOS current source from VDD.
* lvt and moderate inversion keep VSG near 0.43 V (tt) so OUTSF stays clear of
* VDD at 1.62 V (design review R3).
*
* Ports (in order):
*   OUT1   in   csa output, rests 0.35..0.5 V, rises up to ~0.25 V at 4 fC
*   OUTSF  out  OUT1 + VSG: 0.78 V at OUT1 = 0.35 V (tt), drives Cc = 80 fF + wiring
*   IBSF   in   bias current pin, 0.25 uA into the pin (NMOS diode inside)
*   EN     in   static enable, high = on; low: mirrors off, OUTSF held at VSS
*   VDD, VSS    supply 1.62..1.98 V
* Bias: IBSF 0.25 uA -> NMOS 1:1 -> PMOS diode 0.25 uA -> PMOS 1:10 -> follower.
* Current at tt (op): follower 2.84 uA (ten units; the 100 MOhm pin shunt adds
*   12 nA and the units' DIBL 8% over 2.5 uA), PMOS diode branch 0.27 uA:
*   3.11 uA from VDD besides the pin current. EN low: 0 uA in the block (the
*   bench's 0.27 uA pin current goes to VSS through xmn_off).
* Key figures, schematic, all with Cload 85 fF on OUTSF:
*   benches/sfdc.sp (ngspice -b sfdc.sp; corners by the .lib section, vdd, .temp):
*     corner    sf_gain_min  outsf_rest_v  headroom_mv (OUT1 = 0.65 V)
*     tt           0.953        0.784          614
*     ss_cold      0.957        0.958          280
*     ss_hot       0.954        0.795          417
*     ff_cold      0.951        0.784          802
*   rise 10-90% of OUTSF for a 0.25 V, 1 ns step on OUT1 (slew 2.8 uA into
*   85 fF; /work/runs/disc/sf_tran.sp): tt 9.6 ns, ss_hot 10.3 ns,
*   ss_cold 10.0 ns; fall 3.7 ns (tt).
* Sizing: each amplifying or mirror device cites the gm/ID table row its size came from
* ([gmid DEVICE L=.. gm/ID=..], tools/gmid/*.csv), once for a group of identical units
* in the group's comment. EN switches, inverters and pull devices are minimum-size
* switches (W 0.42 um), and triode resistors and MOS capacitors are sized by their
* squares and area; none of those come from the gm/ID tables.
*
.subckt lintrel_sf OUT1 OUTSF IBSF EN VDD VSS
* enable: ENB from a small inverter (static, no current at the rails)
* ENB inverter pull-up, minimum size (logic)
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENB inverter pull-down, minimum size (logic)
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias: IBSF 0.25 uA sunk by an NMOS diode, copied 1:1 into the PMOS diode
* matched pair xmn_diode/xmn_mir: side by side, same orientation, dummies at the ends
* pin diode 0.25 uA: I/W 0.27 uA/um (with the pin shunt), L 4 for matching [gmid nfet_01v8 L=4, between gm/ID=16 and 18]
xmn_diode IBSF IBSF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy, 0.27 uA into the PMOS diode [gmid nfet_01v8 L=4, between gm/ID=16 and 18]
xmn_mir pbias_sf IBSF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS mirror 1:10 (unit W=2 L=2): diode 0.25 uA, ten units source 2.5 uA into OUTSF
* matched group: xmp_diode in the middle of xmp_src1..10 (5 + diode + 5), dummies at the ends
* PMOS diode 0.27 uA: I/W 0.135 uA/um [gmid pfet_01v8_lvt L=2, between gm/ID=12 and 14]; L 2 for output resistance
xmp_diode pbias_sf pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 1/10, 0.25 uA: moderate inversion for a small Vdsat, 0.1 V (headroom) [gmid pfet_01v8_lvt L=2, between gm/ID=12 and 14]
xmp_src1 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 2/10, 0.25 uA, as xmp_diode
xmp_src2 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 3/10, 0.25 uA, as xmp_diode
xmp_src3 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 4/10, 0.25 uA, as xmp_diode
xmp_src4 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 5/10, 0.25 uA, as xmp_diode
xmp_src5 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 6/10, 0.25 uA, as xmp_diode
xmp_src6 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 7/10, 0.25 uA, as xmp_diode
xmp_src7 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 8/10, 0.25 uA, as xmp_diode
xmp_src8 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 9/10, 0.25 uA, as xmp_diode
xmp_src9 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit 10/10, 0.25 uA, as xmp_diode
xmp_src10 OUTSF pbias_sf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower: own n-well, body tied to source (no body effect, gain near 1)
* follower 2.84 uA: I/W 0.35 uA/um, gm about 40 uS for a few ns into 80 fF; lvt and moderate inversion keep VSG near 0.4 V (R3 headroom) [gmid pfet_01v8_lvt L=0.5 gm/ID=14]
xmsf VSS OUT1 OUTSF OUTSF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down: mirror gates to their rails, OUTSF held low
* EN low: pin diode gate to VSS (NMOS mirror off), minimum size
xmn_off IBSF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: PMOS mirror gate to VDD (source off), minimum size
xmp_off pbias_sf EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: OUTSF to VSS so it does not float, minimum size
xmn_outsf_off OUTSF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate, goes at layout
cw_pbias_sf pbias_sf VSS 3f
* wire load estimate, goes at layout
cw_enb enb VSS 2f
.ends lintrel_sf
