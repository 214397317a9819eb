* dummy_column
* One dummy cell per row at the far end of the word lines. The dummy cell rests at QB = 0, so a read discharges
* the segment of BLBD that holds the addressed row. A write drives BLD low and flips the cell, and its flip-sense
* device then pulls the precharged DONE line low.
.subckt dummy_cell WL BL BLB RST DONE VDD VSS
* Same devices as the bitcell, so the dummy tracks a data cell.
Xpull_down_left Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpull_down_right QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpull_up_left Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xpull_up_right QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xaccess_right BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Reset overpowers the long pull-up and restores QB = 0 between accesses.
Xreset QB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* Minimum size, so it loads QB like a data cell's neighbour and conducts only once QB is well past its trip.
Xflip_sense DONE QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

.subckt dummy_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLD BLBD0 BLBD1 BLBD2 BLBD3 PCB RST WE RDENB WLEN SAE OFF DET DONE RESTORED VDD VDDA VSS
* DUMMY CELLS
* BLD is whole, since it moves only in writes under the write driver. BLBD is cut into four segments of four
* rows, each with its precharge, detector and restore check in a strip beside its own rows. A segment comes to
* about 12 fF with its devices, against about 18 fF on a data bitline.
Xcell0 WL0 BLD BLBD0 RST DONE VDDA VSS dummy_cell
Xcell1 WL1 BLD BLBD0 RST DONE VDDA VSS dummy_cell
Xcell2 WL2 BLD BLBD0 RST DONE VDDA VSS dummy_cell
Xcell3 WL3 BLD BLBD0 RST DONE VDDA VSS dummy_cell
Xcell4 WL4 BLD BLBD1 RST DONE VDDA VSS dummy_cell
Xcell5 WL5 BLD BLBD1 RST DONE VDDA VSS dummy_cell
Xcell6 WL6 BLD BLBD1 RST DONE VDDA VSS dummy_cell
Xcell7 WL7 BLD BLBD1 RST DONE VDDA VSS dummy_cell
Xcell8 WL8 BLD BLBD2 RST DONE VDDA VSS dummy_cell
Xcell9 WL9 BLD BLBD2 RST DONE VDDA VSS dummy_cell
Xcell10 WL10 BLD BLBD2 RST DONE VDDA VSS dummy_cell
Xcell11 WL11 BLD BLBD2 RST DONE VDDA VSS dummy_cell
Xcell12 WL12 BLD BLBD3 RST DONE VDDA VSS dummy_cell
Xcell13 WL13 BLD BLBD3 RST DONE VDDA VSS dummy_cell
Xcell14 WL14 BLD BLBD3 RST DONE VDDA VSS dummy_cell
Xcell15 WL15 BLD BLBD3 RST DONE VDDA VSS dummy_cell

* PRECHARGE
Xprecharge_bld BLD PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82

* WRITE DRIVER
* One device as strong as the data write driver's stack of two 2 um devices, so the dummy flips with the data.
Xwrite BLD WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* READ ENABLE
Xenable_invert_p RDEN RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xenable_invert_n RDEN RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* SEGMENT 0
* Restores a segment of about 6 fF from ground within 0.2 ns at ss_cold.
Xprecharge_segment0 BLBD0 PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Detector: a static inverter, a low-threshold PMOS against an NMOS weakened by a long device under it, trips
* near 1.2 V at tt. A flag left floating leaked high at ff_hot and fs_hot with every segment at VDD, and a long
* load on the flag alone added its channel charge to the flag. The supply is cut outside reads, so a segment
* left low by a write draws no current, and RDENB then holds the flag low.
Xdetect_enable0 DETECT_SUPPLY0 RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_p0 FLAG0 BLBD0 DETECT_SUPPLY0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_weak0 DETECT_STACK0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_n0 FLAG0 BLBD0 DETECT_STACK0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_clear0 FLAG0 RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* One flag pulls the shared trigger line down, a wired OR, since only one segment moves in a read. Low
* threshold, so the line falls while the flag is still rising.
Xflag0 TRIGGERB FLAG0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* Restore check: a NAND of the segments along the column, low once every segment is above about 1 V.
Xrestore_p0 RESTORE_LOW BLBD0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrestore_n0 RESTORE_STACK0 BLBD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* SEGMENT 1
Xprecharge_segment1 BLBD1 PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_enable1 DETECT_SUPPLY1 RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_p1 FLAG1 BLBD1 DETECT_SUPPLY1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_weak1 DETECT_STACK1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_n1 FLAG1 BLBD1 DETECT_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_clear1 FLAG1 RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xflag1 TRIGGERB FLAG1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xrestore_p1 RESTORE_LOW BLBD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrestore_n1 RESTORE_STACK1 BLBD1 RESTORE_STACK0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* SEGMENT 2
Xprecharge_segment2 BLBD2 PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_enable2 DETECT_SUPPLY2 RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_p2 FLAG2 BLBD2 DETECT_SUPPLY2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_weak2 DETECT_STACK2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_n2 FLAG2 BLBD2 DETECT_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_clear2 FLAG2 RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xflag2 TRIGGERB FLAG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xrestore_p2 RESTORE_LOW BLBD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrestore_n2 RESTORE_STACK2 BLBD2 RESTORE_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* SEGMENT 3
Xprecharge_segment3 BLBD3 PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_enable3 DETECT_SUPPLY3 RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_p3 FLAG3 BLBD3 DETECT_SUPPLY3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xdetect_weak3 DETECT_STACK3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_n3 FLAG3 BLBD3 DETECT_STACK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdetect_clear3 FLAG3 RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xflag3 TRIGGERB FLAG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xrestore_p3 RESTORE_LOW BLBD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrestore_n3 RESTORE_LOW BLBD3 RESTORE_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* TRIGGER LINE
* High outside reads. Any flag pulls it low in a read, and SAE then holds it low until RDENB rises, so a segment
* that leaks back up while REQ is held after a read (fs_hot, ff_hot) changes nothing. The hold waits for SAE,
* not OFF, because OFF is high in idle and would set the line low as RDEN rises.
Xtrigger_reset TRIGGERB RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* Keeps the line high through a read before the trigger, weak against a flag.
Xtrigger_keep TRIGGERB OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrigger_hold TRIGGERB SAE TRIGGER_HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrigger_hold_enable TRIGGER_HOLD RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* WORD LINE OFF
* OFF = NAND(WLEN, TRIGGERB). It is high in idle, falls with WLEN to power the word-line drivers and release
* the word lines, and rises at the trigger or with WLEN. It loads the header, 16 pull-downs of 3 um and its
* wire across the array, about 120 fF.
Xoff_p OFF TRIGGERB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54
* Only returns OFF high after a write, off the critical path.
Xoff_p_enable OFF WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* The fall of OFF opens the word line, so the stack is wide. At 3 um the word line rose 0.08 ns later at tt
* than when WLEN drove the row gates. TRIGGERB sits at ground, since it is settled high before WLEN rises
* and keeps the inner node discharged.
Xoff_n_enable OFF WLEN OFF_STACK VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.215 as=1.215 pd=9.54 ps=9.54
Xoff_n OFF_STACK TRIGGERB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.215 as=1.215 pd=9.54 ps=9.54

* SAE DRIVER
* SAE = NOR(TRIGGERB, RDENB), which is OFF and WLEN in a read and low in a write. TRIGGERB is steady high as
* RDENB falls, so SAE cannot pulse at the start of a read, as a gate of OFF and WLEN would while OFF falls.
* The series PMOS raise FIRED at the trigger, so they are wide. At 1 um and with FIRED across the column,
* trigger to SAE took 0.66 ns at ss_cold, 0.18 ns more than through OFF.
Xfire_p_enable FIRE_STACK RDENB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xfire_p FIRED TRIGGERB FIRE_STACK VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xfire_n FIRED TRIGGERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfire_n_enable FIRED RDENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* SAE loads 16 amplifier tails and output precharge gates and 22 fF of wire, about 70 fF. Sized for an edge
* of about 0.3 ns at ss_cold.
Xsae_invert_p SAEB FIRED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xsae_invert_n SAEB FIRED VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xsae_p SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xsae_n SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* RESTORED
* High while precharge is on and every segment is restored, low while PCB is high.
Xrestored_pa RESTORED_STACK PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xrestored_pb RESTORED RESTORE_LOW RESTORED_STACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xrestored_na RESTORED PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrestored_nb RESTORED RESTORE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* WRITE DONE LINE
* Precharged between accesses and left floating through them. Only a flipped dummy cell pulls it down, and no
* reset cell conducts, so DET cannot rise before the addressed dummy cell has flipped.
Xdone_precharge DONE PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdone_sense_p DET DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xdone_sense_n DET DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends
