* write_driver
* D = 0 pulls BL low, D = 1 pulls BLB low, while WE is high.
.subckt write_driver WE D BL BLB VDD VSS
* DATA COMPLEMENT
Xinvert_p DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xinvert_n DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* PULL-DOWNS
* Stacks of 2 um pull 20 fF to ground in about 0.1 ns and beat the cell pull-up through the access device.
Xleft_data BL DB LEFT_STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xleft_enable LEFT_STACK WE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xright_data BLB D RIGHT_STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xright_enable RIGHT_STACK WE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends
