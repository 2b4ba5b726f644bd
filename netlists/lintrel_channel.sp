* Lintrel readout channel
.subckt lintrel_channel IN HIT VREF VTH VKRUM IBCSA IFF IBSF IBGAIN IREP IBDISC ITRIM CAL CALREST
+ INJEN MASK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDD VSS
xcsa IN out1 VKRUM IBCSA IFF EN VDD VSS lintrel_csa
xsf out1 outsf IBSF EN VDD VSS lintrel_sf
xgain outsf out2 VREF vfb2 IBGAIN EN VDD VSS lintrel_gain
xrep VREF vfb2 IREP EN VDD VSS lintrel_replica
xdisc out2 VTH HIT IBDISC tra trb MASK EN VDD VSS lintrel_disc
xtdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITRIM tra trb EN VDD VSS lintrel_tdac
xinj IN CAL CALREST INJEN EN VDD VSS lintrel_inj

.ends lintrel_channel
