* precharge
.subckt precharge PCB BL BLB VDD
* Restores a fully written bitline of about 20 fF within 0.3 ns at ss_cold.
Xprecharge_left BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xprecharge_right BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xequalize BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends
