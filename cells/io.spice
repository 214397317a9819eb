* io
* Input buffers, the power-down buffer and the ACK driver. The Q drivers sit at the foot of each sense amplifier.
.subckt input_buffer IN OUT VDD VSS
Xfirst_p MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xfirst_n MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Drives up to 20 fF of core input and wire. The PMOS is off in power-down with inputs idle low, so it is
* high-threshold to cut standby leakage.
Xsecond_p OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xsecond_n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends

* Data inputs see only the column's write driver and their wire, about 11 fF, and have the set-up time
* before REQ. Every read toggles them with the next word, so they are small.
.subckt data_buffer IN OUT VDD VSS
Xfirst_p MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfirst_n MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xsecond_p OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xsecond_n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

.subckt power_down_buffer IN OUT OUTB VDD VSS
Xfirst_p MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xfirst_n MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xsecond_p FAN MID VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xsecond_n FAN MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xthird_p FANB FAN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xthird_n FANB FAN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* OUT drives both header gates (640 um), the word-line clamps and the sequencer, about 700 fF. Power-down
* is not timed, so this stage is kept small for leakage and takes about 1.5 ns.
Xfourth_p OUT FANB VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54
Xfourth_n OUT FANB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
* OUTB feeds the Q driver clamps at the sense amplifiers' feet.
Xcomplement_p OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xcomplement_n OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends

* ACK = NOR(ACKB, PD), the acknowledge driver and its clamp in one stage.
.subckt ack_driver ACKB PD ACK VDD VSS
Xnor_pd ACK_STACK PD VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
Xnor_pa ACK ACKB ACK_STACK VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
Xnor_na ACK ACKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xnor_nd ACK PD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends

.subckt io REQ RW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ REQ_IN RW_IN A0_IN A1_IN A2_IN A3_IN D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN
+ D8_IN D9_IN D10_IN D11_IN D12_IN D13_IN D14_IN D15_IN PD_IN PDB ACKB ACK VDD VSS
* CONTROL INPUTS
Xreq REQ REQ_IN VDD VSS input_buffer
Xrw RW RW_IN VDD VSS input_buffer
Xa0 A0 A0_IN VDD VSS input_buffer
Xa1 A1 A1_IN VDD VSS input_buffer
Xa2 A2 A2_IN VDD VSS input_buffer
Xa3 A3 A3_IN VDD VSS input_buffer
Xpd PD PD_IN PDB VDD VSS power_down_buffer
* DATA INPUTS
Xd0 D0 D0_IN VDD VSS data_buffer
Xd1 D1 D1_IN VDD VSS data_buffer
Xd2 D2 D2_IN VDD VSS data_buffer
Xd3 D3 D3_IN VDD VSS data_buffer
Xd4 D4 D4_IN VDD VSS data_buffer
Xd5 D5 D5_IN VDD VSS data_buffer
Xd6 D6 D6_IN VDD VSS data_buffer
Xd7 D7 D7_IN VDD VSS data_buffer
Xd8 D8 D8_IN VDD VSS data_buffer
Xd9 D9 D9_IN VDD VSS data_buffer
Xd10 D10 D10_IN VDD VSS data_buffer
Xd11 D11 D11_IN VDD VSS data_buffer
Xd12 D12 D12_IN VDD VSS data_buffer
Xd13 D13 D13_IN VDD VSS data_buffer
Xd14 D14 D14_IN VDD VSS data_buffer
Xd15 D15 D15_IN VDD VSS data_buffer
* ACKNOWLEDGE
Xack ACKB PD_IN ACK VDD VSS ack_driver
.ends
