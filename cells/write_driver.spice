* write_driver
* D = 0 pulls BL low, D = 1 pulls BLB low, while WE is high.
.subckt write_driver WE D BL BLB VDD VSS
* DATA COMPLEMENT
* D toggles with the next word in every access, reads too, so it sees small gates only.
Xinvert_p DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xinvert_n DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* ENABLES
* LEFTB = NAND(WE, DB) and RIGHTB = NAND(WE, D). Their outputs move only in writes.
Xleft_nand_pe LEFTB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xleft_nand_pd LEFTB DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xleft_nand_ne LEFTB WE LEFT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xleft_nand_nd LEFT_STACK DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xright_nand_pe RIGHTB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xright_nand_pd RIGHTB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xright_nand_ne RIGHTB WE RIGHT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xright_nand_nd RIGHT_STACK D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Each drives one pull-down gate of about 2 fF.
Xleft_drive_p LEFT LEFTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xleft_drive_n LEFT LEFTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xright_drive_p RIGHT RIGHTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xright_drive_n RIGHT RIGHTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* PULL-DOWNS
* One device as strong as the former stack of two 2 um devices. It pulls 20 fF to ground in about 0.1 ns
* and beats the cell pull-up through the access device.
Xleft_pull BL LEFT VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xright_pull BLB RIGHT VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends
