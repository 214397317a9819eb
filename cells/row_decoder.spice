* row_decoder
* Rows are selected by one low line of each predecoder, and WDONEB ends a write at the last stage. OFF from the
* dummy column opens and closes every access at the drivers, by the drivers' shared supply and a pull-down on
* each word line. The selected driver is on already in idle, so WLEN reaches no row.
.subckt row_driver LOW HIGH WDONEB OFF PD WL WORD_SUPPLY VDD VSS
* SELECT NOR2
Xselect_pa SELECT_STACK LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xselect_pb SELECT HIGH SELECT_STACK VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xselect_na SELECT LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xselect_nb SELECT HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* GATING NAND2
* WDONEB reaches all 16 rows, so its devices are small. The select stack is static in an access.
Xgate_p_select WLB SELECT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xgate_p_done WLB WDONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xgate_n_done WLB WDONEB GATE_STACK VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xgate_n_select GATE_STACK SELECT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* WORD LINE DRIVER
* The word line carries 17 cells of about 3 fF and 22 fF of wire, about 73 fF. The PMOS raises it from the
* shared supply, and sets the read and write times at ss_cold, where the extracted core read in 4.87 ns and
* wrote in 3.73 ns with a 3 um driver behind a 6 um header. The NMOS only ends writes and returns to zero.
Xdrive_p WL WLB WORD_SUPPLY VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xdrive_n WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* READ OFF
* Pulls about 73 fF and the shared supply down in about 0.15 ns at tt. Low threshold, so it starts early on
* the rise of OFF. The header is cut as this turns on, so no crowbar current flows through the selected
* driver, whose PMOS drains the supply into the word line. Sixteen of these load OFF, so they are 2 um.
Xoff WL OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* Holds the word line low while the periphery supply is off.
Xclamp WL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

.subckt row_decoder L0 L1 L2 L3 H0 H1 H2 H3 OFF WDONE PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* WRITE DONE
* A write ends through the row gate, which is fast enough for the write's own limit.
Xdone_invert_p WDONEB WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xdone_invert_n WDONEB WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* WORD LINE SUPPLY
* One header for the 16 drivers, three times the driver's PMOS, since only one driver draws from it
* at a time and the two are in series. OFF opens it for an access and cuts it at the trigger. The selected driver's PMOS then drains the
* supply into the falling word line down to about a threshold. Grounding the supply as well, with 1 um
* pull-downs on the rows, gave the same read energy and a later fall in the block bench.
Xheader WORD_SUPPLY OFF VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54
* ROWS
Xrow0 L0 H0 WDONEB OFF PD WL0 WORD_SUPPLY VDD VSS row_driver
Xrow1 L1 H0 WDONEB OFF PD WL1 WORD_SUPPLY VDD VSS row_driver
Xrow2 L2 H0 WDONEB OFF PD WL2 WORD_SUPPLY VDD VSS row_driver
Xrow3 L3 H0 WDONEB OFF PD WL3 WORD_SUPPLY VDD VSS row_driver
Xrow4 L0 H1 WDONEB OFF PD WL4 WORD_SUPPLY VDD VSS row_driver
Xrow5 L1 H1 WDONEB OFF PD WL5 WORD_SUPPLY VDD VSS row_driver
Xrow6 L2 H1 WDONEB OFF PD WL6 WORD_SUPPLY VDD VSS row_driver
Xrow7 L3 H1 WDONEB OFF PD WL7 WORD_SUPPLY VDD VSS row_driver
Xrow8 L0 H2 WDONEB OFF PD WL8 WORD_SUPPLY VDD VSS row_driver
Xrow9 L1 H2 WDONEB OFF PD WL9 WORD_SUPPLY VDD VSS row_driver
Xrow10 L2 H2 WDONEB OFF PD WL10 WORD_SUPPLY VDD VSS row_driver
Xrow11 L3 H2 WDONEB OFF PD WL11 WORD_SUPPLY VDD VSS row_driver
Xrow12 L0 H3 WDONEB OFF PD WL12 WORD_SUPPLY VDD VSS row_driver
Xrow13 L1 H3 WDONEB OFF PD WL13 WORD_SUPPLY VDD VSS row_driver
Xrow14 L2 H3 WDONEB OFF PD WL14 WORD_SUPPLY VDD VSS row_driver
Xrow15 L3 H3 WDONEB OFF PD WL15 WORD_SUPPLY VDD VSS row_driver
.ends
