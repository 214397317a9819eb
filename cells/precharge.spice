* precharge
.subckt precharge PCB BL BLB VDD
* Restores a fully discharged bitline of about 30 fF within 0.5 ns at ss_cold. Smaller devices spread the
* restore current and ease the periphery header's droop.
Xprecharge_left BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xprecharge_right BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xequalize BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends
