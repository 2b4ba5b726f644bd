* lintrel_channel: the Lintrel readout channel, the five blocks wired
*
* Job: turns 1 to 30 fC of electrons from a 150 fF pixel on IN into a
* discriminator hit on HIT (high while the gain stage's output OUT2 is below VTH).
* Included by the benches (.include), never listed as a cell: the cells are the
* five blocks, each in its own file, which the benches include beside this one.
*
* Ports, in order:
*   IN      in      sensor node; electrons draw current out of it; rests at the
*                   preamplifier's input level
*   HIT     out     rail-to-rail hit, high while OUT2 < VTH
*   VREF    in      gain-stage reference, 1.10 V through 10 kOhm (0.9 to 1.3 V)
*   VTH     in      threshold, VREF - 36.5 mV for 2000 electrons
*   VKRUM   in      Krummenacher reference, 0.35 V
*   IBCSA   in      1.0 uA into the pin (preamplifier)
*   IFF     in      0.6 uA into the pin, divided 10:1 to the 60 nA Iff
*   IBSF    in      0.25 uA into the pin (follower)
*   IBGAIN  in      0.35 uA into the pin (gain-stage OTA)
*   IREP    in      0.5 uA into the pin, divided in the replica
*   IBDISC  in      0.4 uA into the pin (discriminator)
*   EN      in      static enable, high: on; low: every branch off, HIT low
*   VDD VSS         1.62 to 1.98 V
*
* Internal nets: out1 (preamplifier output), outsf (follower output, drives the
* coupling capacitor inside lintrel_gain), out2 (discriminator input, where every
* signal figure is taken), vfb2 (gate of the gain stage's feedback transistor,
* from the replica).
*
* Figures: see the README's results table (signoff run, schematic netlists).
*
* Layout note (second review of the plan, case 1): this top is a schematic
* stitch. Capacitance between blocks, such as HIT back to IN (0.18 fF would
* inject 0.32 fC, the whole 2000-electron threshold), exists only in an
* extraction of the assembled channel; the rows marked "extracted" are to be
* judged on that extraction, and the coupling bench shows the sensitivity.
.subckt lintrel_channel IN HIT VREF VTH VKRUM IBCSA IFF IBSF IBGAIN IREP IBDISC EN VDD VSS
xcsa IN out1 VKRUM IBCSA IFF EN VDD VSS lintrel_csa
xsf out1 outsf IBSF EN VDD VSS lintrel_sf
xgain outsf out2 VREF vfb2 IBGAIN EN VDD VSS lintrel_gain
xrep VREF vfb2 IREP EN VDD VSS lintrel_replica
xdisc out2 VTH HIT IBDISC EN VDD VSS lintrel_disc
* wire load estimates between blocks; they go when the channel is extracted
cw_out1 out1 VSS 3f
cw_outsf outsf VSS 3f
cw_out2 out2 VSS 3f
cw_vfb2 vfb2 VSS 2f
.ends lintrel_channel
