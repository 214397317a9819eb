* row_decoder
* Rows are selected by one low line of each predecoder. WLEN and WLOFFB act on the last stage only.
.subckt row_driver LOW HIGH WLEN WLOFFB PD WL VDD VSS
* SELECT NOR2
Xselect_pa SELECT_STACK LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xselect_pb SELECT HIGH SELECT_STACK VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xselect_na SELECT LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xselect_nb SELECT HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* GATING NAND3
* WLEN and WLOFFB reach all 16 rows, so their devices are small. The select stack is static in an access.
Xgate_p_select WLB SELECT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xgate_p_enable WLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xgate_p_off WLB WLOFFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xgate_n_enable WLB WLEN GATE_STACK_HIGH VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xgate_n_off GATE_STACK_HIGH WLOFFB GATE_STACK_LOW VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xgate_n_select GATE_STACK_LOW SELECT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* WORD LINE DRIVER
* Drives about 35 fF (17 cells and wire) to the far cell in under 0.1 ns at tt.
Xdrive_p WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xdrive_n WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* Holds the word line low while the periphery supply is off.
Xclamp WL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

.subckt row_decoder L0 L1 L2 L3 H0 H1 H2 H3 WLEN OFF WDONE PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* WORD LINE OFF
* WLOFFB = NOR(OFF, WDONE) ends the word line at the read trigger or write done, without waiting for WLEN.
Xoff_pa OFF_STACK OFF VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xoff_pb WLOFFB WDONE OFF_STACK VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xoff_na WLOFFB OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xoff_nb WLOFFB WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* ROWS
Xrow0 L0 H0 WLEN WLOFFB PD WL0 VDD VSS row_driver
Xrow1 L1 H0 WLEN WLOFFB PD WL1 VDD VSS row_driver
Xrow2 L2 H0 WLEN WLOFFB PD WL2 VDD VSS row_driver
Xrow3 L3 H0 WLEN WLOFFB PD WL3 VDD VSS row_driver
Xrow4 L0 H1 WLEN WLOFFB PD WL4 VDD VSS row_driver
Xrow5 L1 H1 WLEN WLOFFB PD WL5 VDD VSS row_driver
Xrow6 L2 H1 WLEN WLOFFB PD WL6 VDD VSS row_driver
Xrow7 L3 H1 WLEN WLOFFB PD WL7 VDD VSS row_driver
Xrow8 L0 H2 WLEN WLOFFB PD WL8 VDD VSS row_driver
Xrow9 L1 H2 WLEN WLOFFB PD WL9 VDD VSS row_driver
Xrow10 L2 H2 WLEN WLOFFB PD WL10 VDD VSS row_driver
Xrow11 L3 H2 WLEN WLOFFB PD WL11 VDD VSS row_driver
Xrow12 L0 H3 WLEN WLOFFB PD WL12 VDD VSS row_driver
Xrow13 L1 H3 WLEN WLOFFB PD WL13 VDD VSS row_driver
Xrow14 L2 H3 WLEN WLOFFB PD WL14 VDD VSS row_driver
Xrow15 L3 H3 WLEN WLOFFB PD WL15 VDD VSS row_driver
.ends
