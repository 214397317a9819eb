* dummy_column
* One dummy cell per row at the far end of the word lines. The dummy cell rests at QB = 0, so a read discharges BLBD.
* A write drives BLD low and flips it, and its flip-sense device then pulls the precharged DONE line low.
.subckt dummy_cell WL BL BLB RST DONE VDD VSS
* Same devices as the bitcell, so the dummy tracks a data cell.
Xpull_down_left Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpull_down_right QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpull_up_left Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xpull_up_right QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xaccess_right BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Reset beats the pull-up by about 3 to 1 and restores QB = 0 within 0.1 ns.
Xreset QB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* Minimum size, so it loads QB like a data cell's neighbour and conducts only once QB is well past its trip.
Xflip_sense DONE QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

.subckt dummy_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLD BLBD PCB RST WE RDENB SAE ISOB OFF DET DONE VDD VDDA VSS
* DUMMY CELLS
Xcell0 WL0 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell1 WL1 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell2 WL2 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell3 WL3 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell4 WL4 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell5 WL5 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell6 WL6 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell7 WL7 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell8 WL8 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell9 WL9 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell10 WL10 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell11 WL11 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell12 WL12 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell13 WL13 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell14 WL14 BLD BLBD RST DONE VDDA VSS dummy_cell
Xcell15 WL15 BLD BLBD RST DONE VDDA VSS dummy_cell

* DATA COLUMN LOADS
* No sense amplifier load. The trigger and the sequencer's restore sense take its place, so BLBD falls
* with the data bitlines rather than behind them.
Xprecharge PCB BLD BLBD VDD precharge
* The write driver with D tied low pulls BLD in every write and loads BLBD as in a data column.
Xwrite WE VSS BLD BLBD VDD VSS write_driver

* READ TRIGGER
* TRIGGER = NOR(BLBD, RDENB), held once set. An lvt PMOS against a long NMOS puts the BLBD threshold near
* 1.2 V at tt. The hold pair keeps TRIGGER high until RDENB rises, because BLBD floats once the word line
* is off and leaks back past the threshold at fs_hot and ff_hot while REQ is held. RDENB comes from the
* sequencer on the always-on supply and clears the trigger whatever VDDP does.
Xtrigger_p_enable TRIGGER_STACK RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xtrigger_p_bitline TRIGGER BLBD TRIGGER_STACK VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xtrigger_p_hold TRIGGER TRIGGERB TRIGGER_STACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrigger_n_bitline TRIGGER BLBD TRIGGER_LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrigger_n_hold TRIGGER_LOW TRIGGERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrigger_n_enable TRIGGER RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Low threshold, so TRIGGERB falls early on the rising trigger.
Xtrigger_invert_p TRIGGERB TRIGGER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xtrigger_invert_n TRIGGERB TRIGGER VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* WORD LINE OFF
* Straight from the trigger to the row decoder, about 10 fF of wire across the array.
Xoff_p OFF TRIGGERB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xoff_n OFF TRIGGERB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* SAE DRIVER
* SAE loads 16 tails and SAE inverters, about 90 fF with wire. Sized for its edge at ss_cold.
Xsae_p SAE TRIGGERB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xsae_n SAE TRIGGERB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* ISOLATION DRIVER
* ISOB = NAND(TRIGGERB, WEB) is high from the trigger on in a read and through a whole write. It loads
* 32 isolation gates, about 50 fF with wire.
Xwrite_invert_p WEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xwrite_invert_n WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xisolate_p_trigger ISOB TRIGGERB VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xisolate_p_write ISOB WEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xisolate_n_trigger ISOB TRIGGERB ISOLATE_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xisolate_n_write ISOLATE_STACK WEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* WRITE DONE LINE
* Precharged between accesses and left floating through them. Only a flipped dummy cell pulls it down, and no
* reset cell conducts, so DET cannot rise before the addressed dummy cell has flipped.
Xdone_precharge DONE PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdone_sense_p DET DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xdone_sense_n DET DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends
