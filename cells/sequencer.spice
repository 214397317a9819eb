* sequencer
* Four-phase control on the always-on supply. Each state gate is a generalized C-element with a keeper.
.subckt sequencer REQ RW PD RDONE DET BLD RESTORED PCB RST WLEN WE RDENB WDONE ACKB VDD VSS
* POWER-DOWN COMPLEMENT
Xpd_invert_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xpd_invert_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* BLD HIGH
* A long NMOS puts the BLD threshold near 1.2 V, so "high" means nearly restored. The segments of BLBD are
* checked in the dummy column, which gives RESTORED.
Xbld_sense_p BLD_LOW BLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xbld_sense_n BLD_LOW BLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xbld_high_p BLD_HIGH BLD_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xbld_high_n BLD_HIGH BLD_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* READY
* Set once power-down is released, BLD is restored, RESTORED shows every segment of BLBD restored from VDDP
* and no completion is shown, cleared by power-down.
* Until then REQ is ignored, so no word line opens onto sagged bitlines.
Xready_set_pd READYB PDB READY_STACK_HIGH VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xready_set_bld READY_STACK_HIGH BLD_HIGH READY_STACK_LOW VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xready_set_restored READY_STACK_LOW RESTORED READY_STACK_DONE VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* The completion tree settles after VDDP and can show RDONE high for a while, so READY also waits for
* RDONE and WDONE to be low. A request held through the release would otherwise be acknowledged at once.
Xready_set_done READY_STACK_DONE DONE_NONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xready_clear READYB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xready_out_p READY READYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xready_out_n READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xready_keep_p READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xready_keep_n READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* GATED REQUEST
Xreq_nand_pa REQIB REQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xreq_nand_pb REQIB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xreq_nand_na REQIB REQ REQ_STACK VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xreq_nand_nb REQ_STACK READY VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xreq_out_p REQI REQIB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xreq_out_n REQI REQIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* PRECHARGE OFF
* PCB = REQI or WLEN, so precharge returns only after the word lines are disabled.
Xpcb_nor_pa PCB_STACK REQI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpcb_nor_pb PCBB WLEN PCB_STACK VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xpcb_nor_na PCBB REQI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xpcb_nor_nb PCBB WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* PCB drives 17 precharge stages of about 2.6 fF and 22 fF of wire, about 67 fF.
Xpcb_out_p PCB PCBB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xpcb_out_n PCB PCBB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* RST drives 16 dummy reset devices, about 20 fF with wire.
Xrst_p RST PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrst_n RST PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54

* WORD LINE ENABLE
* WLEN = REQI and PCB, so word lines open only after precharge is off.
Xwlen_nand_pa WLENB REQI VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwlen_nand_pb WLENB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwlen_nand_na WLENB REQI WLEN_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xwlen_nand_nb WLEN_STACK PCB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
* WLEN drives the dummy column's OFF NAND and this block's own gates, about 28 fF with a few um of wire.
Xwlen_out_p WLEN WLENB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xwlen_out_n WLEN WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* READ AND WRITE ENABLES
* Both follow WLEN, so SAE and WDONE cannot release OFF while a word line is still enabled.
Xrw_invert_p RWB RW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xrw_invert_n RWB RW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* RDENB goes to the dummy column's trigger as it is. It comes from this always-on supply, so it holds the
* trigger clear while VDDP sags in power-down and while it ramps back. A trigger left set by a read cut
* short by power-down once raised SAE with the ramp and left RDONE high for the next access.
Xrden_nand_pa RDENB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrden_nand_pb RDENB RW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrden_nand_na RDENB WLEN RDEN_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xrden_nand_nb RDEN_STACK RW VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xwe_nand_pa WEB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwe_nand_pb WEB RWB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwe_nand_na WEB WLEN WE_STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xwe_nand_nb WE_STACK RWB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* WE drives 17 write drivers, about 110 fF with wire.
Xwe_out_p WE WEB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
Xwe_out_n WE WEB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* WRITE DONE
* WDONE = WE and DET. DET comes from the dummy column's write done line.
Xwdone_nand_pa WDONEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwdone_nand_pb WDONEB DET VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwdone_nand_na WDONEB WE WDONE_STACK VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwdone_nand_nb WDONE_STACK DET VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xwdone_out_p WDONE WDONEB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xwdone_out_n WDONE WDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* ACKNOWLEDGE
* ACKB falls when REQI is high and RDONE or WDONE is high. RDONE and WDONE sit next to ACKB and REQI next to
* ground, so the inner node is already discharged whenever it meets ACKB.
Xack_set_read ACKB RDONE ACK_STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xack_set_write ACKB WDONE ACK_STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xack_set_req ACK_STACK REQI VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* ACKB rises when REQI, RDONE and WDONE are low and BLD and every segment are restored, through one device
* driven by a static NAND4. A stack of those conditions on ACKB itself shared the charge of its inner nodes
* with ACKB and lifted it before the conditions were met.
Xnone_pa NONE_STACK RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xnone_pb DONE_NONE WDONE NONE_STACK VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xnone_na DONE_NONE RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xnone_nb DONE_NONE WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrelease_na RELEASEB REQIB RELEASE_STACK1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrelease_nb RELEASE_STACK1 DONE_NONE RELEASE_STACK2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrelease_nc RELEASE_STACK2 BLD_HIGH RELEASE_STACK3 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrelease_nd RELEASE_STACK3 RESTORED VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xrelease_pa RELEASEB REQIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrelease_pb RELEASEB DONE_NONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrelease_pc RELEASEB BLD_HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xrelease_pd RELEASEB RESTORED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xack_release ACKB RELEASEB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xack_reset ACKB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* KEEPER
Xack_sense_p ACK_KEEP ACKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xack_sense_n ACK_KEEP ACKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xack_keep_p ACKB ACK_KEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xack_keep_n ACKB ACK_KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends
