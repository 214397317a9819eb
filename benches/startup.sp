Seltide startup bench, power-up with PD high, release and accesses across power-down

* DESIGN
.include $ROOT/cells/array.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/seltide.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Every supply and the drivers ramp up together while the master holds PD high.
Vcore vdd 0 PWL(0 0 20n {vdd})
Varray vdda 0 PWL(0 0 20n {vdd})
Vsense vdds 0 PWL(0 0 20n {vdd})
Vio vddio 0 PWL(0 0 20n {vdd})
Vdrive vdrive 0 PWL(0 0 20n {vdd})

* MASTER
* Built from benches/startup_master.sv by benches/Makefile.startup. XSPICE delays default to 1 ns, so each
* bridge has its own. The d_cosim delay exceeds the largest step on purpose. Icarus cannot step back, and with
* a shorter delay d_cosim cuts a step that passed an output, the retried step may end before the master's time,
* and the Icarus shim then reports an error that voids the run. So the master answers ACK after about 1.2 ns.
* Its DELAY_PS must match this delay.
.model master d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/startup_master.vvp"] delay=1050p
amaster [ack_sensed] [req_logic rw_logic a3_logic a2_logic a1_logic a0_logic d15_logic d14_logic
+ d13_logic d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic
+ d3_logic d2_logic d1_logic d0_logic pd_logic done_logic] master
.model ack_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aack [ack] [ack_sensed] ack_sense
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
adrive [req_logic rw_logic a3_logic a2_logic a1_logic a0_logic d15_logic d14_logic
+ d13_logic d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic
+ d3_logic d2_logic d1_logic d0_logic pd_logic done_logic]
+ [req_ramp rw_ramp a3_ramp a2_ramp a1_ramp a0_ramp d15_ramp d14_ramp
+ d13_ramp d12_ramp d11_ramp d10_ramp d9_ramp d8_ramp d7_ramp d6_ramp d5_ramp d4_ramp
+ d3_ramp d2_ramp d1_ramp d0_ramp pd_ramp done_ramp] drive

* DRIVERS
* Every pin through a buf_2 on the driver supply, so edges are real.
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_rw rw_ramp 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_a3 a3_ramp 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_ramp 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_ramp 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
xdrive_a0 a0_ramp 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
xdrive_d15 d15_ramp 0 0 vdrive vdrive d15 sky130_fd_sc_hd__buf_2
xdrive_d14 d14_ramp 0 0 vdrive vdrive d14 sky130_fd_sc_hd__buf_2
xdrive_d13 d13_ramp 0 0 vdrive vdrive d13 sky130_fd_sc_hd__buf_2
xdrive_d12 d12_ramp 0 0 vdrive vdrive d12 sky130_fd_sc_hd__buf_2
xdrive_d11 d11_ramp 0 0 vdrive vdrive d11 sky130_fd_sc_hd__buf_2
xdrive_d10 d10_ramp 0 0 vdrive vdrive d10 sky130_fd_sc_hd__buf_2
xdrive_d9 d9_ramp 0 0 vdrive vdrive d9 sky130_fd_sc_hd__buf_2
xdrive_d8 d8_ramp 0 0 vdrive vdrive d8 sky130_fd_sc_hd__buf_2
xdrive_d7 d7_ramp 0 0 vdrive vdrive d7 sky130_fd_sc_hd__buf_2
xdrive_d6 d6_ramp 0 0 vdrive vdrive d6 sky130_fd_sc_hd__buf_2
xdrive_d5 d5_ramp 0 0 vdrive vdrive d5 sky130_fd_sc_hd__buf_2
xdrive_d4 d4_ramp 0 0 vdrive vdrive d4 sky130_fd_sc_hd__buf_2
xdrive_d3 d3_ramp 0 0 vdrive vdrive d3 sky130_fd_sc_hd__buf_2
xdrive_d2 d2_ramp 0 0 vdrive vdrive d2 sky130_fd_sc_hd__buf_2
xdrive_d1 d1_ramp 0 0 vdrive vdrive d1 sky130_fd_sc_hd__buf_2
xdrive_d0 d0_ramp 0 0 vdrive vdrive d0 sky130_fd_sc_hd__buf_2
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_done done_ramp 0 0 vdrive vdrive done sky130_fd_sc_hd__buf_2

* MACRO
xdut req rw a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ack vdd vdda vdds vddio 0 seltide

* LOADS
* Each output sees a buf_2 input and 20 fF of wire.
xload_q0 q0 0 0 vdrive vdrive q0_load sky130_fd_sc_hd__buf_2
cload_q0 q0 0 20f
xload_q1 q1 0 0 vdrive vdrive q1_load sky130_fd_sc_hd__buf_2
cload_q1 q1 0 20f
xload_q2 q2 0 0 vdrive vdrive q2_load sky130_fd_sc_hd__buf_2
cload_q2 q2 0 20f
xload_q3 q3 0 0 vdrive vdrive q3_load sky130_fd_sc_hd__buf_2
cload_q3 q3 0 20f
xload_q4 q4 0 0 vdrive vdrive q4_load sky130_fd_sc_hd__buf_2
cload_q4 q4 0 20f
xload_q5 q5 0 0 vdrive vdrive q5_load sky130_fd_sc_hd__buf_2
cload_q5 q5 0 20f
xload_q6 q6 0 0 vdrive vdrive q6_load sky130_fd_sc_hd__buf_2
cload_q6 q6 0 20f
xload_q7 q7 0 0 vdrive vdrive q7_load sky130_fd_sc_hd__buf_2
cload_q7 q7 0 20f
xload_q8 q8 0 0 vdrive vdrive q8_load sky130_fd_sc_hd__buf_2
cload_q8 q8 0 20f
xload_q9 q9 0 0 vdrive vdrive q9_load sky130_fd_sc_hd__buf_2
cload_q9 q9 0 20f
xload_q10 q10 0 0 vdrive vdrive q10_load sky130_fd_sc_hd__buf_2
cload_q10 q10 0 20f
xload_q11 q11 0 0 vdrive vdrive q11_load sky130_fd_sc_hd__buf_2
cload_q11 q11 0 20f
xload_q12 q12 0 0 vdrive vdrive q12_load sky130_fd_sc_hd__buf_2
cload_q12 q12 0 20f
xload_q13 q13 0 0 vdrive vdrive q13_load sky130_fd_sc_hd__buf_2
cload_q13 q13 0 20f
xload_q14 q14 0 0 vdrive vdrive q14_load sky130_fd_sc_hd__buf_2
cload_q14 q14 0 20f
xload_q15 q15 0 0 vdrive vdrive q15_load sky130_fd_sc_hd__buf_2
cload_q15 q15 0 20f
xload_ack ack 0 0 vdrive vdrive ack_load sky130_fd_sc_hd__buf_2
cload_ack ack 0 20f

* POWER-UP STATE
* A cell powered up without noise stays at its metastable point in simulation, as rows 5 and 9 did at
* ss_cold with the long devices of the data cell. A 0.1 V difference at time 0 stands for the mismatch that
* decides a real cell's power-up state, here a word of zeros in both rows.
.ic v(xdut.xarray.xcell_5_0.q)=0 v(xdut.xarray.xcell_5_0.qb)=0.1 v(xdut.xarray.xcell_5_1.q)=0 v(xdut.xarray.xcell_5_1.qb)=0.1 v(xdut.xarray.xcell_5_2.q)=0 v(xdut.xarray.xcell_5_2.qb)=0.1 v(xdut.xarray.xcell_5_3.q)=0 v(xdut.xarray.xcell_5_3.qb)=0.1
.ic v(xdut.xarray.xcell_5_4.q)=0 v(xdut.xarray.xcell_5_4.qb)=0.1 v(xdut.xarray.xcell_5_5.q)=0 v(xdut.xarray.xcell_5_5.qb)=0.1 v(xdut.xarray.xcell_5_6.q)=0 v(xdut.xarray.xcell_5_6.qb)=0.1 v(xdut.xarray.xcell_5_7.q)=0 v(xdut.xarray.xcell_5_7.qb)=0.1
.ic v(xdut.xarray.xcell_5_8.q)=0 v(xdut.xarray.xcell_5_8.qb)=0.1 v(xdut.xarray.xcell_5_9.q)=0 v(xdut.xarray.xcell_5_9.qb)=0.1 v(xdut.xarray.xcell_5_10.q)=0 v(xdut.xarray.xcell_5_10.qb)=0.1 v(xdut.xarray.xcell_5_11.q)=0 v(xdut.xarray.xcell_5_11.qb)=0.1
.ic v(xdut.xarray.xcell_5_12.q)=0 v(xdut.xarray.xcell_5_12.qb)=0.1 v(xdut.xarray.xcell_5_13.q)=0 v(xdut.xarray.xcell_5_13.qb)=0.1 v(xdut.xarray.xcell_5_14.q)=0 v(xdut.xarray.xcell_5_14.qb)=0.1 v(xdut.xarray.xcell_5_15.q)=0 v(xdut.xarray.xcell_5_15.qb)=0.1
.ic v(xdut.xarray.xcell_9_0.q)=0 v(xdut.xarray.xcell_9_0.qb)=0.1 v(xdut.xarray.xcell_9_1.q)=0 v(xdut.xarray.xcell_9_1.qb)=0.1 v(xdut.xarray.xcell_9_2.q)=0 v(xdut.xarray.xcell_9_2.qb)=0.1 v(xdut.xarray.xcell_9_3.q)=0 v(xdut.xarray.xcell_9_3.qb)=0.1
.ic v(xdut.xarray.xcell_9_4.q)=0 v(xdut.xarray.xcell_9_4.qb)=0.1 v(xdut.xarray.xcell_9_5.q)=0 v(xdut.xarray.xcell_9_5.qb)=0.1 v(xdut.xarray.xcell_9_6.q)=0 v(xdut.xarray.xcell_9_6.qb)=0.1 v(xdut.xarray.xcell_9_7.q)=0 v(xdut.xarray.xcell_9_7.qb)=0.1
.ic v(xdut.xarray.xcell_9_8.q)=0 v(xdut.xarray.xcell_9_8.qb)=0.1 v(xdut.xarray.xcell_9_9.q)=0 v(xdut.xarray.xcell_9_9.qb)=0.1 v(xdut.xarray.xcell_9_10.q)=0 v(xdut.xarray.xcell_9_10.qb)=0.1 v(xdut.xarray.xcell_9_11.q)=0 v(xdut.xarray.xcell_9_11.qb)=0.1
.ic v(xdut.xarray.xcell_9_12.q)=0 v(xdut.xarray.xcell_9_12.qb)=0.1 v(xdut.xarray.xcell_9_13.q)=0 v(xdut.xarray.xcell_9_13.qb)=0.1 v(xdut.xarray.xcell_9_14.q)=0 v(xdut.xarray.xcell_9_14.qb)=0.1 v(xdut.xarray.xcell_9_15.q)=0 v(xdut.xarray.xcell_9_15.qb)=0.1

* SAVED
.save v(req) v(ack) v(rw) v(a0) v(a1) v(a2) v(a3) v(pd) v(done)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Control and supply nets, to read a fault from the run alone.
.save v(xdut.xsequencer.ready) v(xdut.vddp) v(xdut.pcb) v(xdut.wlen) v(xdut.sae) v(xdut.rdone) v(xdut.wdone) v(xdut.ackb)
.save v(xdut.bld) v(xdut.blbd0) v(xdut.blbd1) v(xdut.blbd2) v(xdut.blbd3) v(xdut.we) v(xdut.det) v(xdut.done) v(xdut.rst) v(xdut.wl5) v(xdut.wl9)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(xdut.xarray.xcell_5_0.q) v(xdut.xarray.xcell_5_1.q) v(xdut.xarray.xcell_5_2.q) v(xdut.xarray.xcell_5_3.q) v(xdut.xarray.xcell_5_4.q) v(xdut.xarray.xcell_5_5.q) v(xdut.xarray.xcell_5_6.q) v(xdut.xarray.xcell_5_7.q) v(xdut.xarray.xcell_5_8.q) v(xdut.xarray.xcell_5_9.q) v(xdut.xarray.xcell_5_10.q) v(xdut.xarray.xcell_5_11.q) v(xdut.xarray.xcell_5_12.q) v(xdut.xarray.xcell_5_13.q) v(xdut.xarray.xcell_5_14.q) v(xdut.xarray.xcell_5_15.q)
.save v(xdut.xarray.xcell_9_0.q) v(xdut.xarray.xcell_9_1.q) v(xdut.xarray.xcell_9_2.q) v(xdut.xarray.xcell_9_3.q) v(xdut.xarray.xcell_9_4.q) v(xdut.xarray.xcell_9_5.q) v(xdut.xarray.xcell_9_6.q) v(xdut.xarray.xcell_9_7.q) v(xdut.xarray.xcell_9_8.q) v(xdut.xarray.xcell_9_9.q) v(xdut.xarray.xcell_9_10.q) v(xdut.xarray.xcell_9_11.q) v(xdut.xarray.xcell_9_12.q) v(xdut.xarray.xcell_9_13.q) v(xdut.xarray.xcell_9_14.q) v(xdut.xarray.xcell_9_15.q)

* RUN
* The run stops when DONE rises. Eight abandoned handshakes and the 1 us sleep end before 4 us.
* Nothing switches in the sleep, so the step may grow to 1 ns there, and no further (see MASTER).
.csparam half={vdd/2}
.control
set num_threads=1
set filetype=binary
stop when v(done) > $&half
tran 1n 4u 0 1n
write startup.raw
.endc

.end
