* Lintrel threshold-trim DAC
.subckt lintrel_tdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITRIM TRA TRB EN VDD VSS

* enable inverter, minimum size
xmen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin diode, 9 units: a unit carries ITRIM/9, 13.6 nA with the pin's shunt and its own
* higher drain voltage; one unit fewer or more scales the step by 9/8 or 9/10
* w=1.68 l=4 at 13.6 nA [gmid nfet_01v8 L=4 gm/ID=24]: 6.7 um^2 for 3.6 % current
* mismatch a unit, which keeps the 15-to-16 step 5 sigma clear of zero
xmd1 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd2 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd3 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd4 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd5 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd6 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd7 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd8 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd9 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pin held low while EN is low, so every unit is off
xmoff ITRIM enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4: 16 units
xmu4_1 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_2 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_3 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_4 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_5 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_6 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_7 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_8 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_9 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_10 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_11 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_12 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_13 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_14 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_15 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu4_16 bit4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* switch pair, to TRA while TRIM4 is high
* The switches are lvt pmos with TRA or TRB as their source, so they stay in triode and
* every bit's units sit at the same drain voltage. Nmos switches saturated and left bit 4
* 90 mV lower than bit 0; standard pmos left bit 4 at 6 mV at ss_cold, with TRA near 0.95 V.
xmi4_p trim4b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4_n trim4b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4_a bit4 trim4b TRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms4_b bit4 TRIM4 TRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3: 8 units
xmu3_1 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_2 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_3 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_4 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_5 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_6 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_7 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3_8 bit3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* switch pair, to TRA while TRIM3 is high
xmi3_p trim3b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3_n trim3b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3_a bit3 trim3b TRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms3_b bit3 TRIM3 TRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2: 4 units
xmu2_1 bit2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu2_2 bit2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu2_3 bit2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu2_4 bit2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* switch pair, to TRA while TRIM2 is high
xmi2_p trim2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2_n trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_a bit2 trim2b TRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms2_b bit2 TRIM2 TRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1: 2 units
xmu1_1 bit1 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu1_2 bit1 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* switch pair, to TRA while TRIM1 is high
xmi1_p trim1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1_n trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1_a bit1 trim1b TRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms1_b bit1 TRIM1 TRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 0: 1 unit
xmu0_1 bit0 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* switch pair, to TRA while TRIM0 is high
xmi0_p trim0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0_n trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0_a bit0 trim0b TRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms0_b bit0 TRIM0 TRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lintrel_tdac
