* lintrel_disc: continuous-time differential discriminator of the Lintrel channel
*
* HIT rises (rail to rail) while OUT2 < VTH. NMOS input pair (OUT2 and VTH
* near 1.06..1.10 V leave a PMOS pair no headroom at 1.62 V) with a
* pfet_01v8_lvt mirror load, a PMOS common-source second stage, an inverter
* and a NOR with ENB driving HIT. A small switched mirror leg on each side of
* the load gives a little hysteresis (positive feedback from HIT).
*
* PORT NOTE: architecture.md lists the ports as OUT2 VTH HIT EN VDD VSS, but
* the channel has an IBDISC pin and the budget mirrors 4 uA from IBDISC
* (0.4 uA). This first cut takes IBDISC as a port before EN (as in lintrel_sf
* and lintrel_gain); the lead decides the port list.
*
* Ports (in order):
*   OUT2    in   gain-stage output, rests at VREF = 1.10 V, falls on a hit
*   VTH     in   threshold, VREF - 36.5 mV (2000 e), through 10 kOhm
*   HIT     out  high while OUT2 < VTH, rail to rail, 10 fF load
*   IBDISC  in   bias current pin, 0.4 uA into the pin (NMOS diode inside)
*   EN      in   static enable, high = on; low: HIT held low by xmhit_off,
*                mirrors off, every node at a rail or tied through a device
*   VDD, VSS     supply 1.62..1.98 V
* Bias: IBDISC 0.4 uA -> tail 6 units (2.4 uA), second-stage sink 3 units (1.2 uA).
* Current at tt (op, /work/runs/disc/disc_en.sp): idle (OUT2 > VTH) 2.42 uA
*   (tail only; the second stage is off), firing 3.8 uA; plus the 0.41 uA pin
*   current. EN low: 0 in the block (the bench's pin current goes to VSS
*   through xmb_off).
* Key figures, schematic (scratch decks in /work/runs/disc, run by hand with ngspice -b;
* corners by the .lib section, vdd and .temp; OUT2 from an ideal source):
*   input offset sigma 1.56 mV (mean +0.06 mV) from 40 samples, tt_mm, seeds
*     1..40 (mc/disc_mc.sp: DC sweeps of OUT2 down and up, offset = mid-point
*     of the two trip points less VTH); target <= 2.0 mV
*   systematic offset (tt section, same deck): tt +0.15, ss_cold -0.27,
*     ss_hot -0.48, ff_cold +0.65 mV
*   hysteresis (DC, same deck) 2.46 mV at tt (ss_cold 1.90, ss_hot 2.31,
*     ff_cold 2.55): fires at VTH - 1.2 mV, releases at VTH + 1.2 mV (tt);
*     a 0.7 mV/us ramp through VTH gives one HIT edge, no chatter (disc_slow.sp)
*   delay, OUT2 stepping from 1.10 V to VTH - od, to HIT at VDD/2 (disc_tran.sp):
*     od 10 mV: tt 71 ns, ss_cold 74, ss_hot 85, ff_cold 60 ns
*     od 100 mV: tt 20 ns, ss_cold 22, ss_hot 23, ff_cold 17 ns
*   1 fC-like pulse (77.5 mV below VTH at its peak, 31 ns peaking, 200 ns decay):
*     fires 25 ns after OUT2 crosses VTH (tt; 29 ns ss_hot); time over threshold 323 ns
*   the same pulse shape must reach 11.5 mV below VTH to fire at tt and ss_cold
*     (9.5 mV ff_cold; ss_hot needs more than 11.5 and fires at 23.5 mV):
*     the small-overdrive delay sets the effective threshold for fast pulses
* Sizing: each amplifying or mirror device cites the gm/ID table row its size came from
* ([gmid DEVICE L=.. gm/ID=..], tools/gmid/*.csv), once for a group of identical units
* in the group's comment. EN switches, inverters and pull devices are minimum-size
* switches (W 0.42 um), and triode resistors and MOS capacitors are sized by their
* squares and area; none of those come from the gm/ID tables.
*
.subckt lintrel_disc OUT2 VTH HIT IBDISC EN VDD VSS
* enable: ENB from a small inverter (static, no current at the rails)
* ENB inverter pull-up, minimum size (logic)
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENB inverter pull-down, minimum size (logic)
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias: IBDISC 0.4 uA sunk by an NMOS diode; unit W=1 L=2 carries 0.4 uA
* matched group: diode, 6 tail units and 3 sink units interdigitated, dummies at the ends
* pin diode 0.4 uA: I/W 0.4 uA/um, L 2 for matching [gmid nfet_01v8 L=2 gm/ID=18]
xmb_diode IBDISC IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 1/6, 0.4 uA each: 2.4 uA tail; Vdsat about 0.1 V leaves the tail 0.3 V of margin at 1.62 V [gmid nfet_01v8 L=2 gm/ID=18]
xmb_tail1 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 2/6
xmb_tail2 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 3/6
xmb_tail3 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 4/6
xmb_tail4 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 5/6
xmb_tail5 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit 6/6
xmb_tail6 tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second-stage sink unit 1/3, 0.4 uA each: 1.2 uA, what xmp_gain2 gives at o1 = pmir [gmid nfet_01v8 L=2 gm/ID=18]
xmb_sink1 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second-stage sink unit 2/3
xmb_sink2 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second-stage sink unit 3/3
xmb_sink3 o2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: 4 unit devices a side, W=4 L=1; common centroid, cross-coupled quad ABBA / BAAB
* (A = xmin_a*, gate OUT2; B = xmin_b*, gate VTH), dummies around the array
* input A (OUT2): 1.20 uA a side, weak inversion for gm (gm/ID about 24); area 16 um^2 a side from the kit's 3.36 mV.um Vt mismatch: 1.2 mV pair sigma [gmid nfet_01v8 L=1 gm/ID=24]
xmin_a1 pmir OUT2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input A unit, as xmin_a1
xmin_a2 pmir OUT2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input A unit, as xmin_a1
xmin_a3 pmir OUT2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input A unit, as xmin_a1
xmin_a4 pmir OUT2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input B (VTH), matched to xmin_a1
xmin_b1 o1 VTH tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input B unit, as xmin_b1
xmin_b2 o1 VTH tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input B unit, as xmin_b1
xmin_b3 o1 VTH tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input B unit, as xmin_b1
xmin_b4 o1 VTH tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* active load: PMOS mirror, 2 units a side, W=4 L=4; common centroid ABBA (A = xml_a*, B = xml_b*)
* load diode: low gm/ID (about 9) so its 10.9 mV.um Vt mismatch reaches the input divided by gm_n/gm_p; lvt keeps the input pair in saturation at 1.62 V [gmid pfet_01v8_lvt L=4 gm/ID=10]
xml_a1 pmir pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load diode unit, as xml_a1
xml_a2 pmir pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load output, matched to xml_a1
xml_b1 o1 pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load output unit, as xml_b1
xml_b2 o1 pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hysteresis: a small extra mirror leg, on the output side while HIT is low and on the diode side while HIT is high
* extra output-side leg, a few %% of the load: holds o1 high until OUT2 is below VTH by half the hysteresis [gmid pfet_01v8_lvt L=8 gm/ID=10]
xmhys_b o1 pmir hys_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch: leg on while HIT is low
xmhys_bsw hys_b HIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* extra diode-side leg, as xmhys_b: holds HIT until OUT2 is above VTH by half the hysteresis
xmhys_a pmir pmir hys_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch: leg on while HIT is high (o2b low)
xmhys_asw hys_a o2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: PMOS common source, same W/L as one load side, so it carries the sink current when o1 = pmir (no systematic offset)
* second stage: small gate (a big one made o1 slow, 57 ns at 100 mV); W/L chosen in simulation so it trips with o1 near pmir (systematic offset +0.15 mV at tt; a stronger W=1 L=0.5 is faster but moves it to +1.2 mV) [gmid pfet_01v8_lvt L=0.5 gm/ID=8..10]
xmp_gain2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: inverter, then a NOR with ENB drives HIT rail to rail (HIT held low by xmhit_off with EN low)
* o2 inverter, L 0.5 limits its crossing current while o2 slews
xminv_p o2b o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* o2 inverter, L 0.5 as the PMOS
xminv_n o2b o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR pull-up, series pair sized 2x for an even edge into 10 fF
xmhit_p1 hit_p o2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR pull-up, off with EN low
xmhit_p2 HIT enb hit_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR pull-down
xmhit_n HIT o2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: holds HIT low
xmhit_off HIT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: mirror gates to their rails, high-impedance nodes to a rail
* EN low: bias diode gate to VSS (tail and sink off)
xmb_off IBDISC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: load mirror gate to VDD
xml_off pmir EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: o1 to VDD (second stage off)
xmo1_off o1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: o2 to VDD, so o2b is low and the NOR's series node hit_p sits at VDD (not floating)
xmo2_off o2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate, goes at layout
cw_tail tail VSS 3f
* wire load estimate, goes at layout
cw_pmir pmir VSS 5f
* wire load estimate, goes at layout
cw_o1 o1 VSS 3f
* wire load estimate, goes at layout
cw_o2 o2 VSS 3f
* wire load estimate, goes at layout
cw_o2b o2b VSS 2f
* wire load estimate, goes at layout
cw_hit_p hit_p VSS 2f
* wire load estimate, goes at layout
cw_hys_a hys_a VSS 2f
* wire load estimate, goes at layout
cw_hys_b hys_b VSS 2f
* wire load estimate, goes at layout
cw_enb enb VSS 2f
.ends lintrel_disc
