* predecoder
* Two-bit predecoder with active-low outputs. P0 is low for address 0.
.subckt predecoder A0 A1 P0 P1 P2 P3 VDD VSS
* COMPLEMENTS
Xa0_invert_p A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xa0_invert_n A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xa1_invert_p A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xa1_invert_n A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* NAND2 GATES
* Each output drives four row NOR inputs and about 15 fF of wire.
Xp0_pa P0 A0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp0_pb P0 A1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp0_na P0 A0B P0_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp0_nb P0_STACK A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp1_pa P1 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp1_pb P1 A1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp1_na P1 A0 P1_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp1_nb P1_STACK A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp2_pa P2 A0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp2_pb P2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp2_na P2 A0B P2_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp2_nb P2_STACK A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp3_pa P3 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp3_pb P3 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xp3_na P3 A0 P3_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xp3_nb P3_STACK A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends
