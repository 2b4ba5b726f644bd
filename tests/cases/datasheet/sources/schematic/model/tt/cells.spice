* The cells of bench model
* lintrel_csa
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS
.ends
