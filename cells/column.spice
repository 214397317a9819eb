* column
* Periphery of one data column, at the bottom of its bitlines. The sense amplifier holds the column's rails,
* its completion NAND and its Q driver at its foot.
.subckt column PCB WE SAE PDB D BL BLB DONE Q VDDP VDDS VDDIO VSS
Xprecharge PCB BL BLB VDDP precharge
Xwrite WE D BL BLB VDDP VSS write_driver
Xsense SAE BL BLB PDB DONE Q VDDS VDDIO VSS sense_amp
.ends
