* The cells of bench pulse
* lintrel_csa, extracted by Magic
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS
.ends
* lintrel_sf
.subckt lintrel_sf OUT1 OUTSF IBSF EN VDD VSS
.ends
