Seltide model completion, rails of a read of 0x0000 to RDONE and ACK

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
Vrail_source rail_ramp 0 PWL(0 0 {t_rails} 0 {t_rails+edge} {vdd})
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_rail rail_ramp 0 0 vdrive vdrive rail_in sky130_fd_sc_hd__buf_2

* INPUT BUFFER
xbuffer_req req req_in vdd 0 input_buffer

* PERIPHERY SUPPLY
xheader pd vdd vddp power_switch

* RAILS
* Each F rail falls from the spacer through a NAND2 of the amplifier's rail gate sizes, its other input high.
* T rails are held high by an inverter each on the same supply, so both rails come up together with it.
.subckt rail_gate IN OUT VDD VSS
Xdata_p OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xother_p OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdata_n OUT IN STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xother_n STACK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends
xrail0 rail_in f0 vddp 0 rail_gate
xhold_t0 0 0 0 vddp vddp t0 sky130_fd_sc_hd__inv_1
xrail1 rail_in f1 vddp 0 rail_gate
xhold_t1 0 0 0 vddp vddp t1 sky130_fd_sc_hd__inv_1
xrail2 rail_in f2 vddp 0 rail_gate
xhold_t2 0 0 0 vddp vddp t2 sky130_fd_sc_hd__inv_1
xrail3 rail_in f3 vddp 0 rail_gate
xhold_t3 0 0 0 vddp vddp t3 sky130_fd_sc_hd__inv_1
xrail4 rail_in f4 vddp 0 rail_gate
xhold_t4 0 0 0 vddp vddp t4 sky130_fd_sc_hd__inv_1
xrail5 rail_in f5 vddp 0 rail_gate
xhold_t5 0 0 0 vddp vddp t5 sky130_fd_sc_hd__inv_1
xrail6 rail_in f6 vddp 0 rail_gate
xhold_t6 0 0 0 vddp vddp t6 sky130_fd_sc_hd__inv_1
xrail7 rail_in f7 vddp 0 rail_gate
xhold_t7 0 0 0 vddp vddp t7 sky130_fd_sc_hd__inv_1
xrail8 rail_in f8 vddp 0 rail_gate
xhold_t8 0 0 0 vddp vddp t8 sky130_fd_sc_hd__inv_1
xrail9 rail_in f9 vddp 0 rail_gate
xhold_t9 0 0 0 vddp vddp t9 sky130_fd_sc_hd__inv_1
xrail10 rail_in f10 vddp 0 rail_gate
xhold_t10 0 0 0 vddp vddp t10 sky130_fd_sc_hd__inv_1
xrail11 rail_in f11 vddp 0 rail_gate
xhold_t11 0 0 0 vddp vddp t11 sky130_fd_sc_hd__inv_1
xrail12 rail_in f12 vddp 0 rail_gate
xhold_t12 0 0 0 vddp vddp t12 sky130_fd_sc_hd__inv_1
xrail13 rail_in f13 vddp 0 rail_gate
xhold_t13 0 0 0 vddp vddp t13 sky130_fd_sc_hd__inv_1
xrail14 rail_in f14 vddp 0 rail_gate
xhold_t14 0 0 0 vddp vddp t14 sky130_fd_sc_hd__inv_1
xrail15 rail_in f15 vddp 0 rail_gate
xhold_t15 0 0 0 vddp vddp t15 sky130_fd_sc_hd__inv_1

* COMPLETION
xcompletion t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 rdone vddp 0 completion
cwire_rdone rdone 0 10f

* Q DRIVERS AND RAIL WIRES
xq0 f0 vdd q0 vdd 0 output_driver
xload_q0 q0 0 0 vdrive vdrive q0_load sky130_fd_sc_hd__buf_2
cload_q0 q0 0 20f
cwire_f0 f0 0 8f
cwire_t0 t0 0 4f
xq1 f1 vdd q1 vdd 0 output_driver
xload_q1 q1 0 0 vdrive vdrive q1_load sky130_fd_sc_hd__buf_2
cload_q1 q1 0 20f
cwire_f1 f1 0 8f
cwire_t1 t1 0 4f
xq2 f2 vdd q2 vdd 0 output_driver
xload_q2 q2 0 0 vdrive vdrive q2_load sky130_fd_sc_hd__buf_2
cload_q2 q2 0 20f
cwire_f2 f2 0 8f
cwire_t2 t2 0 4f
xq3 f3 vdd q3 vdd 0 output_driver
xload_q3 q3 0 0 vdrive vdrive q3_load sky130_fd_sc_hd__buf_2
cload_q3 q3 0 20f
cwire_f3 f3 0 8f
cwire_t3 t3 0 4f
xq4 f4 vdd q4 vdd 0 output_driver
xload_q4 q4 0 0 vdrive vdrive q4_load sky130_fd_sc_hd__buf_2
cload_q4 q4 0 20f
cwire_f4 f4 0 8f
cwire_t4 t4 0 4f
xq5 f5 vdd q5 vdd 0 output_driver
xload_q5 q5 0 0 vdrive vdrive q5_load sky130_fd_sc_hd__buf_2
cload_q5 q5 0 20f
cwire_f5 f5 0 8f
cwire_t5 t5 0 4f
xq6 f6 vdd q6 vdd 0 output_driver
xload_q6 q6 0 0 vdrive vdrive q6_load sky130_fd_sc_hd__buf_2
cload_q6 q6 0 20f
cwire_f6 f6 0 8f
cwire_t6 t6 0 4f
xq7 f7 vdd q7 vdd 0 output_driver
xload_q7 q7 0 0 vdrive vdrive q7_load sky130_fd_sc_hd__buf_2
cload_q7 q7 0 20f
cwire_f7 f7 0 8f
cwire_t7 t7 0 4f
xq8 f8 vdd q8 vdd 0 output_driver
xload_q8 q8 0 0 vdrive vdrive q8_load sky130_fd_sc_hd__buf_2
cload_q8 q8 0 20f
cwire_f8 f8 0 8f
cwire_t8 t8 0 4f
xq9 f9 vdd q9 vdd 0 output_driver
xload_q9 q9 0 0 vdrive vdrive q9_load sky130_fd_sc_hd__buf_2
cload_q9 q9 0 20f
cwire_f9 f9 0 8f
cwire_t9 t9 0 4f
xq10 f10 vdd q10 vdd 0 output_driver
xload_q10 q10 0 0 vdrive vdrive q10_load sky130_fd_sc_hd__buf_2
cload_q10 q10 0 20f
cwire_f10 f10 0 8f
cwire_t10 t10 0 4f
xq11 f11 vdd q11 vdd 0 output_driver
xload_q11 q11 0 0 vdrive vdrive q11_load sky130_fd_sc_hd__buf_2
cload_q11 q11 0 20f
cwire_f11 f11 0 8f
cwire_t11 t11 0 4f
xq12 f12 vdd q12 vdd 0 output_driver
xload_q12 q12 0 0 vdrive vdrive q12_load sky130_fd_sc_hd__buf_2
cload_q12 q12 0 20f
cwire_f12 f12 0 8f
cwire_t12 t12 0 4f
xq13 f13 vdd q13 vdd 0 output_driver
xload_q13 q13 0 0 vdrive vdrive q13_load sky130_fd_sc_hd__buf_2
cload_q13 q13 0 20f
cwire_f13 f13 0 8f
cwire_t13 t13 0 4f
xq14 f14 vdd q14 vdd 0 output_driver
xload_q14 q14 0 0 vdrive vdrive q14_load sky130_fd_sc_hd__buf_2
cload_q14 q14 0 20f
cwire_f14 f14 0 8f
cwire_t14 t14 0 4f
xq15 f15 vdd q15 vdd 0 output_driver
xload_q15 q15 0 0 vdrive vdrive q15_load sky130_fd_sc_hd__buf_2
cload_q15 q15 0 20f
cwire_f15 f15 0 8f
cwire_t15 t15 0 4f

* SEQUENCER
* Read with the dummy bitlines restored. Its other outputs carry their loads in the macro.
xsequencer req_in vdd pd rdone 0 vdd vdd pcb rst wlen we rdenb wdone ackb vdd 0 sequencer
cload_pcb pcb 0 76f
cload_rst rst 0 26f
cload_wlen wlen 0 45f
cload_we we 0 115f
cload_rdenb rdenb 0 5f

* ACK DRIVER
xack ackb pd ack vdd 0 ack_driver
xload_ack ack 0 0 vdrive vdrive ack_load sky130_fd_sc_hd__buf_2
cload_ack ack 0 20f

.save v(req) v(f0) v(f15) v(rdone) v(ackb) v(ack) v(wlen)
.csparam stop = {t_stop}
.control
set num_threads=1
set filetype=binary
tran 2p $&stop 0 10p
write completion.raw
quit
.endc

.end
