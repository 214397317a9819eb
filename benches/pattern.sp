Seltide pattern bench, checkerboard and inverse written and read back at all 16 addresses

* DESIGN
.include $ROOT/cells/array.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/seltide.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Varray vdda 0 {vdd}
Vsense vdds 0 {vdd}
Vio vddio 0 {vdd}
Vdrive vdrive 0 {vdd}

* MASTER
* Icarus runs benches/master.sv, compiled by the Makefile.
* Every bridge and d_cosim delay is set, since XSPICE defaults to 1 ns.
* The d_cosim delay is kept at the largest time step. A master edge found further back makes ngspice step back before it, and Icarus cannot follow.
.model master d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/master.vvp"] delay=30p
amaster [ack_sensed] [req_logic rw_logic a3_logic a2_logic a1_logic a0_logic d15_logic d14_logic
+ d13_logic d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic
+ d3_logic d2_logic d1_logic d0_logic pd_logic done_logic] master
.model ack_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aack [ack] [ack_sensed] ack_sense
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
adrive [req_logic rw_logic a3_logic a2_logic a1_logic a0_logic d15_logic d14_logic
+ d13_logic d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic
+ d3_logic d2_logic d1_logic d0_logic pd_logic done_logic]
+ [req_ramp rw_ramp a3_ramp a2_ramp a1_ramp a0_ramp d15_ramp d14_ramp
+ d13_ramp d12_ramp d11_ramp d10_ramp d9_ramp d8_ramp d7_ramp d6_ramp d5_ramp d4_ramp
+ d3_ramp d2_ramp d1_ramp d0_ramp pd_ramp done_ramp] drive

* DRIVERS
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

* INITIAL ARRAY
* Inverse of checkerboard, so every cell flips in each pass.
.ic v(xdut.xarray.xcell_0_0.q)=0 v(xdut.xarray.xcell_0_0.qb)={vdd} v(xdut.xarray.xcell_0_1.q)={vdd} v(xdut.xarray.xcell_0_1.qb)=0 v(xdut.xarray.xcell_0_2.q)=0 v(xdut.xarray.xcell_0_2.qb)={vdd} v(xdut.xarray.xcell_0_3.q)={vdd} v(xdut.xarray.xcell_0_3.qb)=0
+ v(xdut.xarray.xcell_0_4.q)=0 v(xdut.xarray.xcell_0_4.qb)={vdd} v(xdut.xarray.xcell_0_5.q)={vdd} v(xdut.xarray.xcell_0_5.qb)=0 v(xdut.xarray.xcell_0_6.q)=0 v(xdut.xarray.xcell_0_6.qb)={vdd} v(xdut.xarray.xcell_0_7.q)={vdd} v(xdut.xarray.xcell_0_7.qb)=0
+ v(xdut.xarray.xcell_0_8.q)=0 v(xdut.xarray.xcell_0_8.qb)={vdd} v(xdut.xarray.xcell_0_9.q)={vdd} v(xdut.xarray.xcell_0_9.qb)=0 v(xdut.xarray.xcell_0_10.q)=0 v(xdut.xarray.xcell_0_10.qb)={vdd} v(xdut.xarray.xcell_0_11.q)={vdd} v(xdut.xarray.xcell_0_11.qb)=0
+ v(xdut.xarray.xcell_0_12.q)=0 v(xdut.xarray.xcell_0_12.qb)={vdd} v(xdut.xarray.xcell_0_13.q)={vdd} v(xdut.xarray.xcell_0_13.qb)=0 v(xdut.xarray.xcell_0_14.q)=0 v(xdut.xarray.xcell_0_14.qb)={vdd} v(xdut.xarray.xcell_0_15.q)={vdd} v(xdut.xarray.xcell_0_15.qb)=0
.ic v(xdut.xarray.xcell_1_0.q)={vdd} v(xdut.xarray.xcell_1_0.qb)=0 v(xdut.xarray.xcell_1_1.q)=0 v(xdut.xarray.xcell_1_1.qb)={vdd} v(xdut.xarray.xcell_1_2.q)={vdd} v(xdut.xarray.xcell_1_2.qb)=0 v(xdut.xarray.xcell_1_3.q)=0 v(xdut.xarray.xcell_1_3.qb)={vdd}
+ v(xdut.xarray.xcell_1_4.q)={vdd} v(xdut.xarray.xcell_1_4.qb)=0 v(xdut.xarray.xcell_1_5.q)=0 v(xdut.xarray.xcell_1_5.qb)={vdd} v(xdut.xarray.xcell_1_6.q)={vdd} v(xdut.xarray.xcell_1_6.qb)=0 v(xdut.xarray.xcell_1_7.q)=0 v(xdut.xarray.xcell_1_7.qb)={vdd}
+ v(xdut.xarray.xcell_1_8.q)={vdd} v(xdut.xarray.xcell_1_8.qb)=0 v(xdut.xarray.xcell_1_9.q)=0 v(xdut.xarray.xcell_1_9.qb)={vdd} v(xdut.xarray.xcell_1_10.q)={vdd} v(xdut.xarray.xcell_1_10.qb)=0 v(xdut.xarray.xcell_1_11.q)=0 v(xdut.xarray.xcell_1_11.qb)={vdd}
+ v(xdut.xarray.xcell_1_12.q)={vdd} v(xdut.xarray.xcell_1_12.qb)=0 v(xdut.xarray.xcell_1_13.q)=0 v(xdut.xarray.xcell_1_13.qb)={vdd} v(xdut.xarray.xcell_1_14.q)={vdd} v(xdut.xarray.xcell_1_14.qb)=0 v(xdut.xarray.xcell_1_15.q)=0 v(xdut.xarray.xcell_1_15.qb)={vdd}
.ic v(xdut.xarray.xcell_2_0.q)=0 v(xdut.xarray.xcell_2_0.qb)={vdd} v(xdut.xarray.xcell_2_1.q)={vdd} v(xdut.xarray.xcell_2_1.qb)=0 v(xdut.xarray.xcell_2_2.q)=0 v(xdut.xarray.xcell_2_2.qb)={vdd} v(xdut.xarray.xcell_2_3.q)={vdd} v(xdut.xarray.xcell_2_3.qb)=0
+ v(xdut.xarray.xcell_2_4.q)=0 v(xdut.xarray.xcell_2_4.qb)={vdd} v(xdut.xarray.xcell_2_5.q)={vdd} v(xdut.xarray.xcell_2_5.qb)=0 v(xdut.xarray.xcell_2_6.q)=0 v(xdut.xarray.xcell_2_6.qb)={vdd} v(xdut.xarray.xcell_2_7.q)={vdd} v(xdut.xarray.xcell_2_7.qb)=0
+ v(xdut.xarray.xcell_2_8.q)=0 v(xdut.xarray.xcell_2_8.qb)={vdd} v(xdut.xarray.xcell_2_9.q)={vdd} v(xdut.xarray.xcell_2_9.qb)=0 v(xdut.xarray.xcell_2_10.q)=0 v(xdut.xarray.xcell_2_10.qb)={vdd} v(xdut.xarray.xcell_2_11.q)={vdd} v(xdut.xarray.xcell_2_11.qb)=0
+ v(xdut.xarray.xcell_2_12.q)=0 v(xdut.xarray.xcell_2_12.qb)={vdd} v(xdut.xarray.xcell_2_13.q)={vdd} v(xdut.xarray.xcell_2_13.qb)=0 v(xdut.xarray.xcell_2_14.q)=0 v(xdut.xarray.xcell_2_14.qb)={vdd} v(xdut.xarray.xcell_2_15.q)={vdd} v(xdut.xarray.xcell_2_15.qb)=0
.ic v(xdut.xarray.xcell_3_0.q)={vdd} v(xdut.xarray.xcell_3_0.qb)=0 v(xdut.xarray.xcell_3_1.q)=0 v(xdut.xarray.xcell_3_1.qb)={vdd} v(xdut.xarray.xcell_3_2.q)={vdd} v(xdut.xarray.xcell_3_2.qb)=0 v(xdut.xarray.xcell_3_3.q)=0 v(xdut.xarray.xcell_3_3.qb)={vdd}
+ v(xdut.xarray.xcell_3_4.q)={vdd} v(xdut.xarray.xcell_3_4.qb)=0 v(xdut.xarray.xcell_3_5.q)=0 v(xdut.xarray.xcell_3_5.qb)={vdd} v(xdut.xarray.xcell_3_6.q)={vdd} v(xdut.xarray.xcell_3_6.qb)=0 v(xdut.xarray.xcell_3_7.q)=0 v(xdut.xarray.xcell_3_7.qb)={vdd}
+ v(xdut.xarray.xcell_3_8.q)={vdd} v(xdut.xarray.xcell_3_8.qb)=0 v(xdut.xarray.xcell_3_9.q)=0 v(xdut.xarray.xcell_3_9.qb)={vdd} v(xdut.xarray.xcell_3_10.q)={vdd} v(xdut.xarray.xcell_3_10.qb)=0 v(xdut.xarray.xcell_3_11.q)=0 v(xdut.xarray.xcell_3_11.qb)={vdd}
+ v(xdut.xarray.xcell_3_12.q)={vdd} v(xdut.xarray.xcell_3_12.qb)=0 v(xdut.xarray.xcell_3_13.q)=0 v(xdut.xarray.xcell_3_13.qb)={vdd} v(xdut.xarray.xcell_3_14.q)={vdd} v(xdut.xarray.xcell_3_14.qb)=0 v(xdut.xarray.xcell_3_15.q)=0 v(xdut.xarray.xcell_3_15.qb)={vdd}
.ic v(xdut.xarray.xcell_4_0.q)=0 v(xdut.xarray.xcell_4_0.qb)={vdd} v(xdut.xarray.xcell_4_1.q)={vdd} v(xdut.xarray.xcell_4_1.qb)=0 v(xdut.xarray.xcell_4_2.q)=0 v(xdut.xarray.xcell_4_2.qb)={vdd} v(xdut.xarray.xcell_4_3.q)={vdd} v(xdut.xarray.xcell_4_3.qb)=0
+ v(xdut.xarray.xcell_4_4.q)=0 v(xdut.xarray.xcell_4_4.qb)={vdd} v(xdut.xarray.xcell_4_5.q)={vdd} v(xdut.xarray.xcell_4_5.qb)=0 v(xdut.xarray.xcell_4_6.q)=0 v(xdut.xarray.xcell_4_6.qb)={vdd} v(xdut.xarray.xcell_4_7.q)={vdd} v(xdut.xarray.xcell_4_7.qb)=0
+ v(xdut.xarray.xcell_4_8.q)=0 v(xdut.xarray.xcell_4_8.qb)={vdd} v(xdut.xarray.xcell_4_9.q)={vdd} v(xdut.xarray.xcell_4_9.qb)=0 v(xdut.xarray.xcell_4_10.q)=0 v(xdut.xarray.xcell_4_10.qb)={vdd} v(xdut.xarray.xcell_4_11.q)={vdd} v(xdut.xarray.xcell_4_11.qb)=0
+ v(xdut.xarray.xcell_4_12.q)=0 v(xdut.xarray.xcell_4_12.qb)={vdd} v(xdut.xarray.xcell_4_13.q)={vdd} v(xdut.xarray.xcell_4_13.qb)=0 v(xdut.xarray.xcell_4_14.q)=0 v(xdut.xarray.xcell_4_14.qb)={vdd} v(xdut.xarray.xcell_4_15.q)={vdd} v(xdut.xarray.xcell_4_15.qb)=0
.ic v(xdut.xarray.xcell_5_0.q)={vdd} v(xdut.xarray.xcell_5_0.qb)=0 v(xdut.xarray.xcell_5_1.q)=0 v(xdut.xarray.xcell_5_1.qb)={vdd} v(xdut.xarray.xcell_5_2.q)={vdd} v(xdut.xarray.xcell_5_2.qb)=0 v(xdut.xarray.xcell_5_3.q)=0 v(xdut.xarray.xcell_5_3.qb)={vdd}
+ v(xdut.xarray.xcell_5_4.q)={vdd} v(xdut.xarray.xcell_5_4.qb)=0 v(xdut.xarray.xcell_5_5.q)=0 v(xdut.xarray.xcell_5_5.qb)={vdd} v(xdut.xarray.xcell_5_6.q)={vdd} v(xdut.xarray.xcell_5_6.qb)=0 v(xdut.xarray.xcell_5_7.q)=0 v(xdut.xarray.xcell_5_7.qb)={vdd}
+ v(xdut.xarray.xcell_5_8.q)={vdd} v(xdut.xarray.xcell_5_8.qb)=0 v(xdut.xarray.xcell_5_9.q)=0 v(xdut.xarray.xcell_5_9.qb)={vdd} v(xdut.xarray.xcell_5_10.q)={vdd} v(xdut.xarray.xcell_5_10.qb)=0 v(xdut.xarray.xcell_5_11.q)=0 v(xdut.xarray.xcell_5_11.qb)={vdd}
+ v(xdut.xarray.xcell_5_12.q)={vdd} v(xdut.xarray.xcell_5_12.qb)=0 v(xdut.xarray.xcell_5_13.q)=0 v(xdut.xarray.xcell_5_13.qb)={vdd} v(xdut.xarray.xcell_5_14.q)={vdd} v(xdut.xarray.xcell_5_14.qb)=0 v(xdut.xarray.xcell_5_15.q)=0 v(xdut.xarray.xcell_5_15.qb)={vdd}
.ic v(xdut.xarray.xcell_6_0.q)=0 v(xdut.xarray.xcell_6_0.qb)={vdd} v(xdut.xarray.xcell_6_1.q)={vdd} v(xdut.xarray.xcell_6_1.qb)=0 v(xdut.xarray.xcell_6_2.q)=0 v(xdut.xarray.xcell_6_2.qb)={vdd} v(xdut.xarray.xcell_6_3.q)={vdd} v(xdut.xarray.xcell_6_3.qb)=0
+ v(xdut.xarray.xcell_6_4.q)=0 v(xdut.xarray.xcell_6_4.qb)={vdd} v(xdut.xarray.xcell_6_5.q)={vdd} v(xdut.xarray.xcell_6_5.qb)=0 v(xdut.xarray.xcell_6_6.q)=0 v(xdut.xarray.xcell_6_6.qb)={vdd} v(xdut.xarray.xcell_6_7.q)={vdd} v(xdut.xarray.xcell_6_7.qb)=0
+ v(xdut.xarray.xcell_6_8.q)=0 v(xdut.xarray.xcell_6_8.qb)={vdd} v(xdut.xarray.xcell_6_9.q)={vdd} v(xdut.xarray.xcell_6_9.qb)=0 v(xdut.xarray.xcell_6_10.q)=0 v(xdut.xarray.xcell_6_10.qb)={vdd} v(xdut.xarray.xcell_6_11.q)={vdd} v(xdut.xarray.xcell_6_11.qb)=0
+ v(xdut.xarray.xcell_6_12.q)=0 v(xdut.xarray.xcell_6_12.qb)={vdd} v(xdut.xarray.xcell_6_13.q)={vdd} v(xdut.xarray.xcell_6_13.qb)=0 v(xdut.xarray.xcell_6_14.q)=0 v(xdut.xarray.xcell_6_14.qb)={vdd} v(xdut.xarray.xcell_6_15.q)={vdd} v(xdut.xarray.xcell_6_15.qb)=0
.ic v(xdut.xarray.xcell_7_0.q)={vdd} v(xdut.xarray.xcell_7_0.qb)=0 v(xdut.xarray.xcell_7_1.q)=0 v(xdut.xarray.xcell_7_1.qb)={vdd} v(xdut.xarray.xcell_7_2.q)={vdd} v(xdut.xarray.xcell_7_2.qb)=0 v(xdut.xarray.xcell_7_3.q)=0 v(xdut.xarray.xcell_7_3.qb)={vdd}
+ v(xdut.xarray.xcell_7_4.q)={vdd} v(xdut.xarray.xcell_7_4.qb)=0 v(xdut.xarray.xcell_7_5.q)=0 v(xdut.xarray.xcell_7_5.qb)={vdd} v(xdut.xarray.xcell_7_6.q)={vdd} v(xdut.xarray.xcell_7_6.qb)=0 v(xdut.xarray.xcell_7_7.q)=0 v(xdut.xarray.xcell_7_7.qb)={vdd}
+ v(xdut.xarray.xcell_7_8.q)={vdd} v(xdut.xarray.xcell_7_8.qb)=0 v(xdut.xarray.xcell_7_9.q)=0 v(xdut.xarray.xcell_7_9.qb)={vdd} v(xdut.xarray.xcell_7_10.q)={vdd} v(xdut.xarray.xcell_7_10.qb)=0 v(xdut.xarray.xcell_7_11.q)=0 v(xdut.xarray.xcell_7_11.qb)={vdd}
+ v(xdut.xarray.xcell_7_12.q)={vdd} v(xdut.xarray.xcell_7_12.qb)=0 v(xdut.xarray.xcell_7_13.q)=0 v(xdut.xarray.xcell_7_13.qb)={vdd} v(xdut.xarray.xcell_7_14.q)={vdd} v(xdut.xarray.xcell_7_14.qb)=0 v(xdut.xarray.xcell_7_15.q)=0 v(xdut.xarray.xcell_7_15.qb)={vdd}
.ic v(xdut.xarray.xcell_8_0.q)=0 v(xdut.xarray.xcell_8_0.qb)={vdd} v(xdut.xarray.xcell_8_1.q)={vdd} v(xdut.xarray.xcell_8_1.qb)=0 v(xdut.xarray.xcell_8_2.q)=0 v(xdut.xarray.xcell_8_2.qb)={vdd} v(xdut.xarray.xcell_8_3.q)={vdd} v(xdut.xarray.xcell_8_3.qb)=0
+ v(xdut.xarray.xcell_8_4.q)=0 v(xdut.xarray.xcell_8_4.qb)={vdd} v(xdut.xarray.xcell_8_5.q)={vdd} v(xdut.xarray.xcell_8_5.qb)=0 v(xdut.xarray.xcell_8_6.q)=0 v(xdut.xarray.xcell_8_6.qb)={vdd} v(xdut.xarray.xcell_8_7.q)={vdd} v(xdut.xarray.xcell_8_7.qb)=0
+ v(xdut.xarray.xcell_8_8.q)=0 v(xdut.xarray.xcell_8_8.qb)={vdd} v(xdut.xarray.xcell_8_9.q)={vdd} v(xdut.xarray.xcell_8_9.qb)=0 v(xdut.xarray.xcell_8_10.q)=0 v(xdut.xarray.xcell_8_10.qb)={vdd} v(xdut.xarray.xcell_8_11.q)={vdd} v(xdut.xarray.xcell_8_11.qb)=0
+ v(xdut.xarray.xcell_8_12.q)=0 v(xdut.xarray.xcell_8_12.qb)={vdd} v(xdut.xarray.xcell_8_13.q)={vdd} v(xdut.xarray.xcell_8_13.qb)=0 v(xdut.xarray.xcell_8_14.q)=0 v(xdut.xarray.xcell_8_14.qb)={vdd} v(xdut.xarray.xcell_8_15.q)={vdd} v(xdut.xarray.xcell_8_15.qb)=0
.ic v(xdut.xarray.xcell_9_0.q)={vdd} v(xdut.xarray.xcell_9_0.qb)=0 v(xdut.xarray.xcell_9_1.q)=0 v(xdut.xarray.xcell_9_1.qb)={vdd} v(xdut.xarray.xcell_9_2.q)={vdd} v(xdut.xarray.xcell_9_2.qb)=0 v(xdut.xarray.xcell_9_3.q)=0 v(xdut.xarray.xcell_9_3.qb)={vdd}
+ v(xdut.xarray.xcell_9_4.q)={vdd} v(xdut.xarray.xcell_9_4.qb)=0 v(xdut.xarray.xcell_9_5.q)=0 v(xdut.xarray.xcell_9_5.qb)={vdd} v(xdut.xarray.xcell_9_6.q)={vdd} v(xdut.xarray.xcell_9_6.qb)=0 v(xdut.xarray.xcell_9_7.q)=0 v(xdut.xarray.xcell_9_7.qb)={vdd}
+ v(xdut.xarray.xcell_9_8.q)={vdd} v(xdut.xarray.xcell_9_8.qb)=0 v(xdut.xarray.xcell_9_9.q)=0 v(xdut.xarray.xcell_9_9.qb)={vdd} v(xdut.xarray.xcell_9_10.q)={vdd} v(xdut.xarray.xcell_9_10.qb)=0 v(xdut.xarray.xcell_9_11.q)=0 v(xdut.xarray.xcell_9_11.qb)={vdd}
+ v(xdut.xarray.xcell_9_12.q)={vdd} v(xdut.xarray.xcell_9_12.qb)=0 v(xdut.xarray.xcell_9_13.q)=0 v(xdut.xarray.xcell_9_13.qb)={vdd} v(xdut.xarray.xcell_9_14.q)={vdd} v(xdut.xarray.xcell_9_14.qb)=0 v(xdut.xarray.xcell_9_15.q)=0 v(xdut.xarray.xcell_9_15.qb)={vdd}
.ic v(xdut.xarray.xcell_10_0.q)=0 v(xdut.xarray.xcell_10_0.qb)={vdd} v(xdut.xarray.xcell_10_1.q)={vdd} v(xdut.xarray.xcell_10_1.qb)=0 v(xdut.xarray.xcell_10_2.q)=0 v(xdut.xarray.xcell_10_2.qb)={vdd} v(xdut.xarray.xcell_10_3.q)={vdd} v(xdut.xarray.xcell_10_3.qb)=0
+ v(xdut.xarray.xcell_10_4.q)=0 v(xdut.xarray.xcell_10_4.qb)={vdd} v(xdut.xarray.xcell_10_5.q)={vdd} v(xdut.xarray.xcell_10_5.qb)=0 v(xdut.xarray.xcell_10_6.q)=0 v(xdut.xarray.xcell_10_6.qb)={vdd} v(xdut.xarray.xcell_10_7.q)={vdd} v(xdut.xarray.xcell_10_7.qb)=0
+ v(xdut.xarray.xcell_10_8.q)=0 v(xdut.xarray.xcell_10_8.qb)={vdd} v(xdut.xarray.xcell_10_9.q)={vdd} v(xdut.xarray.xcell_10_9.qb)=0 v(xdut.xarray.xcell_10_10.q)=0 v(xdut.xarray.xcell_10_10.qb)={vdd} v(xdut.xarray.xcell_10_11.q)={vdd} v(xdut.xarray.xcell_10_11.qb)=0
+ v(xdut.xarray.xcell_10_12.q)=0 v(xdut.xarray.xcell_10_12.qb)={vdd} v(xdut.xarray.xcell_10_13.q)={vdd} v(xdut.xarray.xcell_10_13.qb)=0 v(xdut.xarray.xcell_10_14.q)=0 v(xdut.xarray.xcell_10_14.qb)={vdd} v(xdut.xarray.xcell_10_15.q)={vdd} v(xdut.xarray.xcell_10_15.qb)=0
.ic v(xdut.xarray.xcell_11_0.q)={vdd} v(xdut.xarray.xcell_11_0.qb)=0 v(xdut.xarray.xcell_11_1.q)=0 v(xdut.xarray.xcell_11_1.qb)={vdd} v(xdut.xarray.xcell_11_2.q)={vdd} v(xdut.xarray.xcell_11_2.qb)=0 v(xdut.xarray.xcell_11_3.q)=0 v(xdut.xarray.xcell_11_3.qb)={vdd}
+ v(xdut.xarray.xcell_11_4.q)={vdd} v(xdut.xarray.xcell_11_4.qb)=0 v(xdut.xarray.xcell_11_5.q)=0 v(xdut.xarray.xcell_11_5.qb)={vdd} v(xdut.xarray.xcell_11_6.q)={vdd} v(xdut.xarray.xcell_11_6.qb)=0 v(xdut.xarray.xcell_11_7.q)=0 v(xdut.xarray.xcell_11_7.qb)={vdd}
+ v(xdut.xarray.xcell_11_8.q)={vdd} v(xdut.xarray.xcell_11_8.qb)=0 v(xdut.xarray.xcell_11_9.q)=0 v(xdut.xarray.xcell_11_9.qb)={vdd} v(xdut.xarray.xcell_11_10.q)={vdd} v(xdut.xarray.xcell_11_10.qb)=0 v(xdut.xarray.xcell_11_11.q)=0 v(xdut.xarray.xcell_11_11.qb)={vdd}
+ v(xdut.xarray.xcell_11_12.q)={vdd} v(xdut.xarray.xcell_11_12.qb)=0 v(xdut.xarray.xcell_11_13.q)=0 v(xdut.xarray.xcell_11_13.qb)={vdd} v(xdut.xarray.xcell_11_14.q)={vdd} v(xdut.xarray.xcell_11_14.qb)=0 v(xdut.xarray.xcell_11_15.q)=0 v(xdut.xarray.xcell_11_15.qb)={vdd}
.ic v(xdut.xarray.xcell_12_0.q)=0 v(xdut.xarray.xcell_12_0.qb)={vdd} v(xdut.xarray.xcell_12_1.q)={vdd} v(xdut.xarray.xcell_12_1.qb)=0 v(xdut.xarray.xcell_12_2.q)=0 v(xdut.xarray.xcell_12_2.qb)={vdd} v(xdut.xarray.xcell_12_3.q)={vdd} v(xdut.xarray.xcell_12_3.qb)=0
+ v(xdut.xarray.xcell_12_4.q)=0 v(xdut.xarray.xcell_12_4.qb)={vdd} v(xdut.xarray.xcell_12_5.q)={vdd} v(xdut.xarray.xcell_12_5.qb)=0 v(xdut.xarray.xcell_12_6.q)=0 v(xdut.xarray.xcell_12_6.qb)={vdd} v(xdut.xarray.xcell_12_7.q)={vdd} v(xdut.xarray.xcell_12_7.qb)=0
+ v(xdut.xarray.xcell_12_8.q)=0 v(xdut.xarray.xcell_12_8.qb)={vdd} v(xdut.xarray.xcell_12_9.q)={vdd} v(xdut.xarray.xcell_12_9.qb)=0 v(xdut.xarray.xcell_12_10.q)=0 v(xdut.xarray.xcell_12_10.qb)={vdd} v(xdut.xarray.xcell_12_11.q)={vdd} v(xdut.xarray.xcell_12_11.qb)=0
+ v(xdut.xarray.xcell_12_12.q)=0 v(xdut.xarray.xcell_12_12.qb)={vdd} v(xdut.xarray.xcell_12_13.q)={vdd} v(xdut.xarray.xcell_12_13.qb)=0 v(xdut.xarray.xcell_12_14.q)=0 v(xdut.xarray.xcell_12_14.qb)={vdd} v(xdut.xarray.xcell_12_15.q)={vdd} v(xdut.xarray.xcell_12_15.qb)=0
.ic v(xdut.xarray.xcell_13_0.q)={vdd} v(xdut.xarray.xcell_13_0.qb)=0 v(xdut.xarray.xcell_13_1.q)=0 v(xdut.xarray.xcell_13_1.qb)={vdd} v(xdut.xarray.xcell_13_2.q)={vdd} v(xdut.xarray.xcell_13_2.qb)=0 v(xdut.xarray.xcell_13_3.q)=0 v(xdut.xarray.xcell_13_3.qb)={vdd}
+ v(xdut.xarray.xcell_13_4.q)={vdd} v(xdut.xarray.xcell_13_4.qb)=0 v(xdut.xarray.xcell_13_5.q)=0 v(xdut.xarray.xcell_13_5.qb)={vdd} v(xdut.xarray.xcell_13_6.q)={vdd} v(xdut.xarray.xcell_13_6.qb)=0 v(xdut.xarray.xcell_13_7.q)=0 v(xdut.xarray.xcell_13_7.qb)={vdd}
+ v(xdut.xarray.xcell_13_8.q)={vdd} v(xdut.xarray.xcell_13_8.qb)=0 v(xdut.xarray.xcell_13_9.q)=0 v(xdut.xarray.xcell_13_9.qb)={vdd} v(xdut.xarray.xcell_13_10.q)={vdd} v(xdut.xarray.xcell_13_10.qb)=0 v(xdut.xarray.xcell_13_11.q)=0 v(xdut.xarray.xcell_13_11.qb)={vdd}
+ v(xdut.xarray.xcell_13_12.q)={vdd} v(xdut.xarray.xcell_13_12.qb)=0 v(xdut.xarray.xcell_13_13.q)=0 v(xdut.xarray.xcell_13_13.qb)={vdd} v(xdut.xarray.xcell_13_14.q)={vdd} v(xdut.xarray.xcell_13_14.qb)=0 v(xdut.xarray.xcell_13_15.q)=0 v(xdut.xarray.xcell_13_15.qb)={vdd}
.ic v(xdut.xarray.xcell_14_0.q)=0 v(xdut.xarray.xcell_14_0.qb)={vdd} v(xdut.xarray.xcell_14_1.q)={vdd} v(xdut.xarray.xcell_14_1.qb)=0 v(xdut.xarray.xcell_14_2.q)=0 v(xdut.xarray.xcell_14_2.qb)={vdd} v(xdut.xarray.xcell_14_3.q)={vdd} v(xdut.xarray.xcell_14_3.qb)=0
+ v(xdut.xarray.xcell_14_4.q)=0 v(xdut.xarray.xcell_14_4.qb)={vdd} v(xdut.xarray.xcell_14_5.q)={vdd} v(xdut.xarray.xcell_14_5.qb)=0 v(xdut.xarray.xcell_14_6.q)=0 v(xdut.xarray.xcell_14_6.qb)={vdd} v(xdut.xarray.xcell_14_7.q)={vdd} v(xdut.xarray.xcell_14_7.qb)=0
+ v(xdut.xarray.xcell_14_8.q)=0 v(xdut.xarray.xcell_14_8.qb)={vdd} v(xdut.xarray.xcell_14_9.q)={vdd} v(xdut.xarray.xcell_14_9.qb)=0 v(xdut.xarray.xcell_14_10.q)=0 v(xdut.xarray.xcell_14_10.qb)={vdd} v(xdut.xarray.xcell_14_11.q)={vdd} v(xdut.xarray.xcell_14_11.qb)=0
+ v(xdut.xarray.xcell_14_12.q)=0 v(xdut.xarray.xcell_14_12.qb)={vdd} v(xdut.xarray.xcell_14_13.q)={vdd} v(xdut.xarray.xcell_14_13.qb)=0 v(xdut.xarray.xcell_14_14.q)=0 v(xdut.xarray.xcell_14_14.qb)={vdd} v(xdut.xarray.xcell_14_15.q)={vdd} v(xdut.xarray.xcell_14_15.qb)=0
.ic v(xdut.xarray.xcell_15_0.q)={vdd} v(xdut.xarray.xcell_15_0.qb)=0 v(xdut.xarray.xcell_15_1.q)=0 v(xdut.xarray.xcell_15_1.qb)={vdd} v(xdut.xarray.xcell_15_2.q)={vdd} v(xdut.xarray.xcell_15_2.qb)=0 v(xdut.xarray.xcell_15_3.q)=0 v(xdut.xarray.xcell_15_3.qb)={vdd}
+ v(xdut.xarray.xcell_15_4.q)={vdd} v(xdut.xarray.xcell_15_4.qb)=0 v(xdut.xarray.xcell_15_5.q)=0 v(xdut.xarray.xcell_15_5.qb)={vdd} v(xdut.xarray.xcell_15_6.q)={vdd} v(xdut.xarray.xcell_15_6.qb)=0 v(xdut.xarray.xcell_15_7.q)=0 v(xdut.xarray.xcell_15_7.qb)={vdd}
+ v(xdut.xarray.xcell_15_8.q)={vdd} v(xdut.xarray.xcell_15_8.qb)=0 v(xdut.xarray.xcell_15_9.q)=0 v(xdut.xarray.xcell_15_9.qb)={vdd} v(xdut.xarray.xcell_15_10.q)={vdd} v(xdut.xarray.xcell_15_10.qb)=0 v(xdut.xarray.xcell_15_11.q)=0 v(xdut.xarray.xcell_15_11.qb)={vdd}
+ v(xdut.xarray.xcell_15_12.q)={vdd} v(xdut.xarray.xcell_15_12.qb)=0 v(xdut.xarray.xcell_15_13.q)=0 v(xdut.xarray.xcell_15_13.qb)={vdd} v(xdut.xarray.xcell_15_14.q)={vdd} v(xdut.xarray.xcell_15_14.qb)=0 v(xdut.xarray.xcell_15_15.q)=0 v(xdut.xarray.xcell_15_15.qb)={vdd}

* SAVED
.save v(req) v(ack) v(rw) v(a0) v(a1) v(a2) v(a3) v(pd) v(done)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.sae) v(xdut.wdone) v(xdut.rdone) v(xdut.off) v(xdut.bld) v(xdut.vddp)
.save v(xdut.blbd0) v(xdut.blbd1) v(xdut.blbd2) v(xdut.blbd3)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(xdut.xarray.xcell_0_0.q) v(xdut.xarray.xcell_0_1.q) v(xdut.xarray.xcell_0_2.q) v(xdut.xarray.xcell_0_3.q) v(xdut.xarray.xcell_0_4.q) v(xdut.xarray.xcell_0_5.q) v(xdut.xarray.xcell_0_6.q) v(xdut.xarray.xcell_0_7.q) v(xdut.xarray.xcell_0_8.q) v(xdut.xarray.xcell_0_9.q) v(xdut.xarray.xcell_0_10.q) v(xdut.xarray.xcell_0_11.q) v(xdut.xarray.xcell_0_12.q) v(xdut.xarray.xcell_0_13.q) v(xdut.xarray.xcell_0_14.q) v(xdut.xarray.xcell_0_15.q)
.save v(xdut.xarray.xcell_1_0.q) v(xdut.xarray.xcell_1_1.q) v(xdut.xarray.xcell_1_2.q) v(xdut.xarray.xcell_1_3.q) v(xdut.xarray.xcell_1_4.q) v(xdut.xarray.xcell_1_5.q) v(xdut.xarray.xcell_1_6.q) v(xdut.xarray.xcell_1_7.q) v(xdut.xarray.xcell_1_8.q) v(xdut.xarray.xcell_1_9.q) v(xdut.xarray.xcell_1_10.q) v(xdut.xarray.xcell_1_11.q) v(xdut.xarray.xcell_1_12.q) v(xdut.xarray.xcell_1_13.q) v(xdut.xarray.xcell_1_14.q) v(xdut.xarray.xcell_1_15.q)
.save v(xdut.xarray.xcell_2_0.q) v(xdut.xarray.xcell_2_1.q) v(xdut.xarray.xcell_2_2.q) v(xdut.xarray.xcell_2_3.q) v(xdut.xarray.xcell_2_4.q) v(xdut.xarray.xcell_2_5.q) v(xdut.xarray.xcell_2_6.q) v(xdut.xarray.xcell_2_7.q) v(xdut.xarray.xcell_2_8.q) v(xdut.xarray.xcell_2_9.q) v(xdut.xarray.xcell_2_10.q) v(xdut.xarray.xcell_2_11.q) v(xdut.xarray.xcell_2_12.q) v(xdut.xarray.xcell_2_13.q) v(xdut.xarray.xcell_2_14.q) v(xdut.xarray.xcell_2_15.q)
.save v(xdut.xarray.xcell_3_0.q) v(xdut.xarray.xcell_3_1.q) v(xdut.xarray.xcell_3_2.q) v(xdut.xarray.xcell_3_3.q) v(xdut.xarray.xcell_3_4.q) v(xdut.xarray.xcell_3_5.q) v(xdut.xarray.xcell_3_6.q) v(xdut.xarray.xcell_3_7.q) v(xdut.xarray.xcell_3_8.q) v(xdut.xarray.xcell_3_9.q) v(xdut.xarray.xcell_3_10.q) v(xdut.xarray.xcell_3_11.q) v(xdut.xarray.xcell_3_12.q) v(xdut.xarray.xcell_3_13.q) v(xdut.xarray.xcell_3_14.q) v(xdut.xarray.xcell_3_15.q)
.save v(xdut.xarray.xcell_4_0.q) v(xdut.xarray.xcell_4_1.q) v(xdut.xarray.xcell_4_2.q) v(xdut.xarray.xcell_4_3.q) v(xdut.xarray.xcell_4_4.q) v(xdut.xarray.xcell_4_5.q) v(xdut.xarray.xcell_4_6.q) v(xdut.xarray.xcell_4_7.q) v(xdut.xarray.xcell_4_8.q) v(xdut.xarray.xcell_4_9.q) v(xdut.xarray.xcell_4_10.q) v(xdut.xarray.xcell_4_11.q) v(xdut.xarray.xcell_4_12.q) v(xdut.xarray.xcell_4_13.q) v(xdut.xarray.xcell_4_14.q) v(xdut.xarray.xcell_4_15.q)
.save v(xdut.xarray.xcell_5_0.q) v(xdut.xarray.xcell_5_1.q) v(xdut.xarray.xcell_5_2.q) v(xdut.xarray.xcell_5_3.q) v(xdut.xarray.xcell_5_4.q) v(xdut.xarray.xcell_5_5.q) v(xdut.xarray.xcell_5_6.q) v(xdut.xarray.xcell_5_7.q) v(xdut.xarray.xcell_5_8.q) v(xdut.xarray.xcell_5_9.q) v(xdut.xarray.xcell_5_10.q) v(xdut.xarray.xcell_5_11.q) v(xdut.xarray.xcell_5_12.q) v(xdut.xarray.xcell_5_13.q) v(xdut.xarray.xcell_5_14.q) v(xdut.xarray.xcell_5_15.q)
.save v(xdut.xarray.xcell_6_0.q) v(xdut.xarray.xcell_6_1.q) v(xdut.xarray.xcell_6_2.q) v(xdut.xarray.xcell_6_3.q) v(xdut.xarray.xcell_6_4.q) v(xdut.xarray.xcell_6_5.q) v(xdut.xarray.xcell_6_6.q) v(xdut.xarray.xcell_6_7.q) v(xdut.xarray.xcell_6_8.q) v(xdut.xarray.xcell_6_9.q) v(xdut.xarray.xcell_6_10.q) v(xdut.xarray.xcell_6_11.q) v(xdut.xarray.xcell_6_12.q) v(xdut.xarray.xcell_6_13.q) v(xdut.xarray.xcell_6_14.q) v(xdut.xarray.xcell_6_15.q)
.save v(xdut.xarray.xcell_7_0.q) v(xdut.xarray.xcell_7_1.q) v(xdut.xarray.xcell_7_2.q) v(xdut.xarray.xcell_7_3.q) v(xdut.xarray.xcell_7_4.q) v(xdut.xarray.xcell_7_5.q) v(xdut.xarray.xcell_7_6.q) v(xdut.xarray.xcell_7_7.q) v(xdut.xarray.xcell_7_8.q) v(xdut.xarray.xcell_7_9.q) v(xdut.xarray.xcell_7_10.q) v(xdut.xarray.xcell_7_11.q) v(xdut.xarray.xcell_7_12.q) v(xdut.xarray.xcell_7_13.q) v(xdut.xarray.xcell_7_14.q) v(xdut.xarray.xcell_7_15.q)
.save v(xdut.xarray.xcell_8_0.q) v(xdut.xarray.xcell_8_1.q) v(xdut.xarray.xcell_8_2.q) v(xdut.xarray.xcell_8_3.q) v(xdut.xarray.xcell_8_4.q) v(xdut.xarray.xcell_8_5.q) v(xdut.xarray.xcell_8_6.q) v(xdut.xarray.xcell_8_7.q) v(xdut.xarray.xcell_8_8.q) v(xdut.xarray.xcell_8_9.q) v(xdut.xarray.xcell_8_10.q) v(xdut.xarray.xcell_8_11.q) v(xdut.xarray.xcell_8_12.q) v(xdut.xarray.xcell_8_13.q) v(xdut.xarray.xcell_8_14.q) v(xdut.xarray.xcell_8_15.q)
.save v(xdut.xarray.xcell_9_0.q) v(xdut.xarray.xcell_9_1.q) v(xdut.xarray.xcell_9_2.q) v(xdut.xarray.xcell_9_3.q) v(xdut.xarray.xcell_9_4.q) v(xdut.xarray.xcell_9_5.q) v(xdut.xarray.xcell_9_6.q) v(xdut.xarray.xcell_9_7.q) v(xdut.xarray.xcell_9_8.q) v(xdut.xarray.xcell_9_9.q) v(xdut.xarray.xcell_9_10.q) v(xdut.xarray.xcell_9_11.q) v(xdut.xarray.xcell_9_12.q) v(xdut.xarray.xcell_9_13.q) v(xdut.xarray.xcell_9_14.q) v(xdut.xarray.xcell_9_15.q)
.save v(xdut.xarray.xcell_10_0.q) v(xdut.xarray.xcell_10_1.q) v(xdut.xarray.xcell_10_2.q) v(xdut.xarray.xcell_10_3.q) v(xdut.xarray.xcell_10_4.q) v(xdut.xarray.xcell_10_5.q) v(xdut.xarray.xcell_10_6.q) v(xdut.xarray.xcell_10_7.q) v(xdut.xarray.xcell_10_8.q) v(xdut.xarray.xcell_10_9.q) v(xdut.xarray.xcell_10_10.q) v(xdut.xarray.xcell_10_11.q) v(xdut.xarray.xcell_10_12.q) v(xdut.xarray.xcell_10_13.q) v(xdut.xarray.xcell_10_14.q) v(xdut.xarray.xcell_10_15.q)
.save v(xdut.xarray.xcell_11_0.q) v(xdut.xarray.xcell_11_1.q) v(xdut.xarray.xcell_11_2.q) v(xdut.xarray.xcell_11_3.q) v(xdut.xarray.xcell_11_4.q) v(xdut.xarray.xcell_11_5.q) v(xdut.xarray.xcell_11_6.q) v(xdut.xarray.xcell_11_7.q) v(xdut.xarray.xcell_11_8.q) v(xdut.xarray.xcell_11_9.q) v(xdut.xarray.xcell_11_10.q) v(xdut.xarray.xcell_11_11.q) v(xdut.xarray.xcell_11_12.q) v(xdut.xarray.xcell_11_13.q) v(xdut.xarray.xcell_11_14.q) v(xdut.xarray.xcell_11_15.q)
.save v(xdut.xarray.xcell_12_0.q) v(xdut.xarray.xcell_12_1.q) v(xdut.xarray.xcell_12_2.q) v(xdut.xarray.xcell_12_3.q) v(xdut.xarray.xcell_12_4.q) v(xdut.xarray.xcell_12_5.q) v(xdut.xarray.xcell_12_6.q) v(xdut.xarray.xcell_12_7.q) v(xdut.xarray.xcell_12_8.q) v(xdut.xarray.xcell_12_9.q) v(xdut.xarray.xcell_12_10.q) v(xdut.xarray.xcell_12_11.q) v(xdut.xarray.xcell_12_12.q) v(xdut.xarray.xcell_12_13.q) v(xdut.xarray.xcell_12_14.q) v(xdut.xarray.xcell_12_15.q)
.save v(xdut.xarray.xcell_13_0.q) v(xdut.xarray.xcell_13_1.q) v(xdut.xarray.xcell_13_2.q) v(xdut.xarray.xcell_13_3.q) v(xdut.xarray.xcell_13_4.q) v(xdut.xarray.xcell_13_5.q) v(xdut.xarray.xcell_13_6.q) v(xdut.xarray.xcell_13_7.q) v(xdut.xarray.xcell_13_8.q) v(xdut.xarray.xcell_13_9.q) v(xdut.xarray.xcell_13_10.q) v(xdut.xarray.xcell_13_11.q) v(xdut.xarray.xcell_13_12.q) v(xdut.xarray.xcell_13_13.q) v(xdut.xarray.xcell_13_14.q) v(xdut.xarray.xcell_13_15.q)
.save v(xdut.xarray.xcell_14_0.q) v(xdut.xarray.xcell_14_1.q) v(xdut.xarray.xcell_14_2.q) v(xdut.xarray.xcell_14_3.q) v(xdut.xarray.xcell_14_4.q) v(xdut.xarray.xcell_14_5.q) v(xdut.xarray.xcell_14_6.q) v(xdut.xarray.xcell_14_7.q) v(xdut.xarray.xcell_14_8.q) v(xdut.xarray.xcell_14_9.q) v(xdut.xarray.xcell_14_10.q) v(xdut.xarray.xcell_14_11.q) v(xdut.xarray.xcell_14_12.q) v(xdut.xarray.xcell_14_13.q) v(xdut.xarray.xcell_14_14.q) v(xdut.xarray.xcell_14_15.q)
.save v(xdut.xarray.xcell_15_0.q) v(xdut.xarray.xcell_15_1.q) v(xdut.xarray.xcell_15_2.q) v(xdut.xarray.xcell_15_3.q) v(xdut.xarray.xcell_15_4.q) v(xdut.xarray.xcell_15_5.q) v(xdut.xarray.xcell_15_6.q) v(xdut.xarray.xcell_15_7.q) v(xdut.xarray.xcell_15_8.q) v(xdut.xarray.xcell_15_9.q) v(xdut.xarray.xcell_15_10.q) v(xdut.xarray.xcell_15_11.q) v(xdut.xarray.xcell_15_12.q) v(xdut.xarray.xcell_15_13.q) v(xdut.xarray.xcell_15_14.q) v(xdut.xarray.xcell_15_15.q)
.save i(vcore) i(varray) i(vsense) i(vio)

* RUN
* Long enough for every handshake of a run abandoned. The run stops when DONE rises.
* Largest step as the d_cosim delay.
* The operating point of the whole macro needs gmin stepping and took a third of each run's CPU, so the
* run starts from the array's .ic with every other node at 0 V (uic). The 5 ns before the first REQ then
* power the periphery up. A short run gave the same read energy and ACK times as from the operating point
* within 1 %.
* DONE is judged at three quarters of VDD, since its bridge may start at half supply.
.options noinit
.csparam done_level={0.75*vdd}
.control
set num_threads=1
set filetype=binary
stop when v(done) > $&done_level
tran 1n 4u 0 30p uic
write pattern.raw
.endc

.end
