* completion
* A column is done when exactly one of its active-low rails is low. RDONE rises when all 16 are done
* and falls when all 16 are back in the spacer.
.subckt column_done T F DONE VDD VSS
* DONE rises through one PMOS when a rail falls, the edge that times the read.
Xdone_pt DONE T VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xdone_pf DONE F VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xdone_nt DONE T DONE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xdone_nf DONE_STACK F VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
.ends

* Inverting C-element for the first level. Y falls when all inputs are high, which is the critical edge.
* The four-high PMOS stack must still beat the keeper at ss_cold, so the keeper devices are 4 um long.
* The stacks are kept small, since every column's DONE gate is charged in each read.
.subckt c_element_first A B C D Y VDD VSS
Xpull_up_a UP_AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_b UP_BC B UP_AB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_c UP_CD C UP_BC VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_up_d Y D UP_CD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_a Y A DOWN_AB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_b DOWN_AB B DOWN_BC VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_c DOWN_BC C DOWN_CD VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xpull_down_d DOWN_CD D VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
* KEEPER
Xsense_p YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xsense_n YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xkeep_p Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xkeep_n Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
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
Xkeep_p STATE YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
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

.subckt completion T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 RDONE VDD VSS
* COLUMN NAND2
Xdone0 T0 F0 DONE0 VDD VSS column_done
Xdone1 T1 F1 DONE1 VDD VSS column_done
Xdone2 T2 F2 DONE2 VDD VSS column_done
Xdone3 T3 F3 DONE3 VDD VSS column_done
Xdone4 T4 F4 DONE4 VDD VSS column_done
Xdone5 T5 F5 DONE5 VDD VSS column_done
Xdone6 T6 F6 DONE6 VDD VSS column_done
Xdone7 T7 F7 DONE7 VDD VSS column_done
Xdone8 T8 F8 DONE8 VDD VSS column_done
Xdone9 T9 F9 DONE9 VDD VSS column_done
Xdone10 T10 F10 DONE10 VDD VSS column_done
Xdone11 T11 F11 DONE11 VDD VSS column_done
Xdone12 T12 F12 DONE12 VDD VSS column_done
Xdone13 T13 F13 DONE13 VDD VSS column_done
Xdone14 T14 F14 DONE14 VDD VSS column_done
Xdone15 T15 F15 DONE15 VDD VSS column_done
* TREE
Xgroup0 DONE0 DONE1 DONE2 DONE3 GROUP0 VDD VSS c_element_first
Xgroup1 DONE4 DONE5 DONE6 DONE7 GROUP1 VDD VSS c_element_first
Xgroup2 DONE8 DONE9 DONE10 DONE11 GROUP2 VDD VSS c_element_first
Xgroup3 DONE12 DONE13 DONE14 DONE15 GROUP3 VDD VSS c_element_first
Xroot GROUP0 GROUP1 GROUP2 GROUP3 RDONE VDD VSS c_element_root
.ends
