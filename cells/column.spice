* column
* Periphery of one data column, at the bottom of its bitlines.
.subckt column PCB WE SAE ISOB D BL BLB T F VDDP VDDS VSS
Xprecharge PCB BL BLB VDDP precharge
Xwrite WE D BL BLB VDDP VSS write_driver
Xsense SAE ISOB BL BLB T F VDDS VSS sense_amp
.ends
