* Lintrel blocks wired as the channel, on its bench
.include sensor.inc
.include ../netlists/lintrel_csa.sp
.include ../netlists/lintrel_sf.sp
.include ../netlists/lintrel_gain.sp
.include ../netlists/lintrel_replica.sp
.include ../netlists/lintrel_disc.sp
.include ../netlists/lintrel_tdac.sp
.include ../netlists/lintrel_inj.sp

* The channel's wiring, copied under another name. The benches that read a
* block's inner node or device by name include this file in place of
* channel.inc, because the channel's flat extraction renames both; signoff
* still hands them each block's own extraction.
.subckt lintrel_blocks IN HIT VREF VTH VKRUM IBCSA IFF IBSF IBGAIN IREP IBDISC ITRIM CAL CALREST
+ INJEN MASK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDD VSS
xcsa IN out1 VKRUM IBCSA IFF EN VDD VSS lintrel_csa
xsf out1 outsf IBSF EN VDD VSS lintrel_sf
xgain outsf out2 VREF vfb2 IBGAIN EN VDD VSS lintrel_gain
xrep VREF vfb2 IREP EN VDD VSS lintrel_replica
xdisc out2 VTH HIT IBDISC tra trb MASK EN VDD VSS lintrel_disc
xtdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITRIM tra trb EN VDD VSS lintrel_tdac
xinj IN CAL CALREST INJEN EN VDD VSS lintrel_inj
.ends lintrel_blocks

xch in hit vref vth vkrum ibcsa iff ibsf ibgain irep ibdisc itrim cal calrest injen mask trim4 trim3 trim2 trim1 trim0 en vdd 0 lintrel_blocks
