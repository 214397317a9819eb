* power_switch
* One header serves the whole periphery. High-threshold devices keep its own standby leakage low.
.subckt power_switch PD VDD VDDP
* 320 um keeps VDDP within 5 % of VDD through the restore of 17 written bitlines at ff_hot.
Xheader VDDP PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.15 m=64 ad=1.35 as=1.35 pd=10.54 ps=10.54
.ends
