Seltide model completion, column DONE of a read to RDONE and ACK

* DESIGN
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* TIMING
.param edge = 50p
.param t_ready = 1n
* REQ waits 2 ns after PD falls, for the tree to settle as READY would make it wait.
.param t_request = 3n
.param t_rails = 5n
.param t_stop = 7n

* DRIVERS
Vpd_source pd_ramp 0 PWL(0 {vdd} {t_ready} {vdd} {t_ready+edge} 0)
Vreq_source req_ramp 0 PWL(0 0 {t_request} 0 {t_request+edge} {vdd})
Vrail_source rail_ramp 0 PWL(0 {vdd} {t_rails} {vdd} {t_rails+edge} 0)
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_rail rail_ramp 0 0 vdrive vdrive rail_in sky130_fd_sc_hd__buf_2

* INPUT BUFFER
xbuffer_req req req_in vdd 0 input_buffer

* PERIPHERY SUPPLY
xheader pd vdd vddp power_switch

* COLUMN DONE
* Each DONE rises from a NAND2 of the amplifier foot's sizes as its F rail falls, the other rail high. The
* ramp stands for F, so the stage from SAE to DONE stays with the amplifier.
.subckt done_gate IN OUT VDD VSS
Xdata_p OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xother_p OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xdata_n OUT IN STACK VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xother_n STACK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
.ends
xdone0 rail_in done0 vddp 0 done_gate
cwire_done0 done0 0 2.8f
xdone1 rail_in done1 vddp 0 done_gate
cwire_done1 done1 0 2.8f
xdone2 rail_in done2 vddp 0 done_gate
cwire_done2 done2 0 2.8f
xdone3 rail_in done3 vddp 0 done_gate
cwire_done3 done3 0 2.8f
xdone4 rail_in done4 vddp 0 done_gate
cwire_done4 done4 0 2.8f
xdone5 rail_in done5 vddp 0 done_gate
cwire_done5 done5 0 2.8f
xdone6 rail_in done6 vddp 0 done_gate
cwire_done6 done6 0 2.8f
xdone7 rail_in done7 vddp 0 done_gate
cwire_done7 done7 0 2.8f
xdone8 rail_in done8 vddp 0 done_gate
cwire_done8 done8 0 2.8f
xdone9 rail_in done9 vddp 0 done_gate
cwire_done9 done9 0 2.8f
xdone10 rail_in done10 vddp 0 done_gate
cwire_done10 done10 0 2.8f
xdone11 rail_in done11 vddp 0 done_gate
cwire_done11 done11 0 2.8f
xdone12 rail_in done12 vddp 0 done_gate
cwire_done12 done12 0 2.8f
xdone13 rail_in done13 vddp 0 done_gate
cwire_done13 done13 0 2.8f
xdone14 rail_in done14 vddp 0 done_gate
cwire_done14 done14 0 2.8f
xdone15 rail_in done15 vddp 0 done_gate
cwire_done15 done15 0 2.8f

* COMPLETION
xcompletion done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13
+ done14 done15 rdone vddp 0 completion
cwire_rdone rdone 0 12.5f

* SEQUENCER
* Read with the dummy bitlines restored. Its other outputs carry their loads in the macro.
xsequencer req_in vdd pd rdone 0 vdd vdd pcb rst wlen we rdenb wdone ackb vdd 0 sequencer
cload_pcb pcb 0 88f
cload_rst rst 0 22f
cload_wlen wlen 0 10f
cload_we we 0 127f
cload_rdenb rdenb 0 5f

* ACK DRIVER
xack ackb pd ack vdd 0 ack_driver
xload_ack ack 0 0 vdrive vdrive ack_load sky130_fd_sc_hd__buf_2
cload_ack ack 0 20f

.save v(req) v(done0) v(done15) v(rdone) v(ackb) v(ack) v(wlen)
.csparam stop = {t_stop}
.control
set num_threads=1
set filetype=binary
tran 2p $&stop 0 10p
write completion.raw
quit
.endc

.end
