* completion
* Each column's DONE comes from the NAND of its rails at the foot of its sense amplifier. RDONE rises when all
* 16 are done and falls when all 16 are back in the spacer.

* Inverting C-element for the first level. Y falls when all inputs are high, which is the critical edge.
* It has no keeper. Y floats only between its first and last input edge, which the columns' DONE set within
* a read, and a charge-shared dip there cannot reach RDONE, because the root waits for all four groups.
* Keepers on these four nodes took 0.44 pJ of each read, in their 4 um gates and in fighting the stacks.
.subckt c_element_first A B C D Y VDD VSS
Xpull_up_a UP_AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_b UP_BC B UP_AB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_c UP_CD C UP_BC VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_d Y D UP_CD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_a Y A DOWN_AB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_b DOWN_AB B DOWN_BC VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_c DOWN_BC C DOWN_CD VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_d DOWN_CD D VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
.ends

* Inverting C-element for the root. Its inputs are low when done, so STATE rises through the PMOS stack,
* the edge that times the read.
.subckt c_element_root A B C D Y VDD VSS
Xpull_up_a UP_AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpull_up_b UP_BC B UP_AB VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpull_up_c UP_CD C UP_BC VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpull_up_d STATE D UP_CD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpull_down_a STATE A DOWN_AB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xpull_down_b DOWN_AB B DOWN_BC VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xpull_down_c DOWN_BC C DOWN_CD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xpull_down_d DOWN_CD D VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* KEEPER
Xsense_p YB STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xsense_n YB STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* The NMOS stack beats a short keeper PMOS at any corner. The keeper NMOS stays 4 um long, so the PMOS
* stack still lifts STATE against it at ss_cold.
Xkeep_p STATE YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xkeep_n STATE YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* OUTPUT
* Two static stages drive RDONE. The stacks' gate coupling once lifted a keeper-held RDONE 0.2 V past its
* rails, so the held node now sees only the keeper and one small inverter. A slow falling edge into the
* last stage and the wire to the sequencer keep its own input coupling from lifting RDONE 50 mV as it falls.
Xbuffer_p STATEB STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xbuffer_n STATEB STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xdrive_p Y STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdrive_n Y STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
.ends

.subckt completion DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10 DONE11 DONE12 DONE13
+ DONE14 DONE15 RDONE VDD VSS
* TREE
Xgroup0 DONE0 DONE1 DONE2 DONE3 GROUP0 VDD VSS c_element_first
Xgroup1 DONE4 DONE5 DONE6 DONE7 GROUP1 VDD VSS c_element_first
Xgroup2 DONE8 DONE9 DONE10 DONE11 GROUP2 VDD VSS c_element_first
Xgroup3 DONE12 DONE13 DONE14 DONE15 GROUP3 VDD VSS c_element_first
Xroot GROUP0 GROUP1 GROUP2 GROUP3 RDONE VDD VSS c_element_root
.ends
