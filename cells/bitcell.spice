* bitcell
.subckt bitcell WL BL BLB VDD VSS
* Read margin, at 13 times the W/L of the access device.
Xpull_down_left Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpull_down_right QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* Long, so that the long access device can still write the cell. The static write trip point at fs_hot,
* the weakest write corner, is 0.49 V.
Xpull_up_left Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xpull_up_right QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Long, for a read current of 52 uA at tt, slow enough for the word-line-off loop to bound the bitline
* swing. A cell puts about 3 fF on its word line.
Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xaccess_right BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends
