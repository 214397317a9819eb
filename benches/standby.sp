Seltide standby bench, supply current with power-down asserted

* DESIGN
.include $ROOT/cells/array.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/seltide.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* PD is high from the start, which is the reset sequence: it clears the sequencer and the ready latch, and RST
* holds every dummy cell. The array is set by .ic below, because a symmetric cell powered up without noise
* stays at its metastable point and draws crowbar current that no real cell would.
Vcore vdd 0 {vdd}
Varray vdda 0 {vdd}
Vsense vdds 0 {vdd}
Vio vddio 0 {vdd}
Vdrive vdrive 0 {vdd}

* DRIVERS
* Inputs idle low, PD high, each through a buf_2.
Vlow low 0 0
xdrive_req low 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_rw low 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_a0 low 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
xdrive_a1 low 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
xdrive_a2 low 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
xdrive_a3 low 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
xdrive_d0 low 0 0 vdrive vdrive d0 sky130_fd_sc_hd__buf_2
xdrive_d1 low 0 0 vdrive vdrive d1 sky130_fd_sc_hd__buf_2
xdrive_d2 low 0 0 vdrive vdrive d2 sky130_fd_sc_hd__buf_2
xdrive_d3 low 0 0 vdrive vdrive d3 sky130_fd_sc_hd__buf_2
xdrive_d4 low 0 0 vdrive vdrive d4 sky130_fd_sc_hd__buf_2
xdrive_d5 low 0 0 vdrive vdrive d5 sky130_fd_sc_hd__buf_2
xdrive_d6 low 0 0 vdrive vdrive d6 sky130_fd_sc_hd__buf_2
xdrive_d7 low 0 0 vdrive vdrive d7 sky130_fd_sc_hd__buf_2
xdrive_d8 low 0 0 vdrive vdrive d8 sky130_fd_sc_hd__buf_2
xdrive_d9 low 0 0 vdrive vdrive d9 sky130_fd_sc_hd__buf_2
xdrive_d10 low 0 0 vdrive vdrive d10 sky130_fd_sc_hd__buf_2
xdrive_d11 low 0 0 vdrive vdrive d11 sky130_fd_sc_hd__buf_2
xdrive_d12 low 0 0 vdrive vdrive d12 sky130_fd_sc_hd__buf_2
xdrive_d13 low 0 0 vdrive vdrive d13 sky130_fd_sc_hd__buf_2
xdrive_d14 low 0 0 vdrive vdrive d14 sky130_fd_sc_hd__buf_2
xdrive_d15 low 0 0 vdrive vdrive d15 sky130_fd_sc_hd__buf_2
xdrive_pd vdrive 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2

* MACRO
xdut req rw a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ack vdd vdda vdds vddio 0 seltide

* LOADS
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

* ARRAY STATE
* Checkerboard.
.ic v(xdut.xarray.xcell_0_0.q)={vdd} v(xdut.xarray.xcell_0_0.qb)=0 v(xdut.xarray.xcell_0_1.q)=0 v(xdut.xarray.xcell_0_1.qb)={vdd} v(xdut.xarray.xcell_0_2.q)={vdd} v(xdut.xarray.xcell_0_2.qb)=0 v(xdut.xarray.xcell_0_3.q)=0 v(xdut.xarray.xcell_0_3.qb)={vdd}
.ic v(xdut.xarray.xcell_0_4.q)={vdd} v(xdut.xarray.xcell_0_4.qb)=0 v(xdut.xarray.xcell_0_5.q)=0 v(xdut.xarray.xcell_0_5.qb)={vdd} v(xdut.xarray.xcell_0_6.q)={vdd} v(xdut.xarray.xcell_0_6.qb)=0 v(xdut.xarray.xcell_0_7.q)=0 v(xdut.xarray.xcell_0_7.qb)={vdd}
.ic v(xdut.xarray.xcell_0_8.q)={vdd} v(xdut.xarray.xcell_0_8.qb)=0 v(xdut.xarray.xcell_0_9.q)=0 v(xdut.xarray.xcell_0_9.qb)={vdd} v(xdut.xarray.xcell_0_10.q)={vdd} v(xdut.xarray.xcell_0_10.qb)=0 v(xdut.xarray.xcell_0_11.q)=0 v(xdut.xarray.xcell_0_11.qb)={vdd}
.ic v(xdut.xarray.xcell_0_12.q)={vdd} v(xdut.xarray.xcell_0_12.qb)=0 v(xdut.xarray.xcell_0_13.q)=0 v(xdut.xarray.xcell_0_13.qb)={vdd} v(xdut.xarray.xcell_0_14.q)={vdd} v(xdut.xarray.xcell_0_14.qb)=0 v(xdut.xarray.xcell_0_15.q)=0 v(xdut.xarray.xcell_0_15.qb)={vdd}
.ic v(xdut.xarray.xcell_1_0.q)=0 v(xdut.xarray.xcell_1_0.qb)={vdd} v(xdut.xarray.xcell_1_1.q)={vdd} v(xdut.xarray.xcell_1_1.qb)=0 v(xdut.xarray.xcell_1_2.q)=0 v(xdut.xarray.xcell_1_2.qb)={vdd} v(xdut.xarray.xcell_1_3.q)={vdd} v(xdut.xarray.xcell_1_3.qb)=0
.ic v(xdut.xarray.xcell_1_4.q)=0 v(xdut.xarray.xcell_1_4.qb)={vdd} v(xdut.xarray.xcell_1_5.q)={vdd} v(xdut.xarray.xcell_1_5.qb)=0 v(xdut.xarray.xcell_1_6.q)=0 v(xdut.xarray.xcell_1_6.qb)={vdd} v(xdut.xarray.xcell_1_7.q)={vdd} v(xdut.xarray.xcell_1_7.qb)=0
.ic v(xdut.xarray.xcell_1_8.q)=0 v(xdut.xarray.xcell_1_8.qb)={vdd} v(xdut.xarray.xcell_1_9.q)={vdd} v(xdut.xarray.xcell_1_9.qb)=0 v(xdut.xarray.xcell_1_10.q)=0 v(xdut.xarray.xcell_1_10.qb)={vdd} v(xdut.xarray.xcell_1_11.q)={vdd} v(xdut.xarray.xcell_1_11.qb)=0
.ic v(xdut.xarray.xcell_1_12.q)=0 v(xdut.xarray.xcell_1_12.qb)={vdd} v(xdut.xarray.xcell_1_13.q)={vdd} v(xdut.xarray.xcell_1_13.qb)=0 v(xdut.xarray.xcell_1_14.q)=0 v(xdut.xarray.xcell_1_14.qb)={vdd} v(xdut.xarray.xcell_1_15.q)={vdd} v(xdut.xarray.xcell_1_15.qb)=0
.ic v(xdut.xarray.xcell_2_0.q)={vdd} v(xdut.xarray.xcell_2_0.qb)=0 v(xdut.xarray.xcell_2_1.q)=0 v(xdut.xarray.xcell_2_1.qb)={vdd} v(xdut.xarray.xcell_2_2.q)={vdd} v(xdut.xarray.xcell_2_2.qb)=0 v(xdut.xarray.xcell_2_3.q)=0 v(xdut.xarray.xcell_2_3.qb)={vdd}
.ic v(xdut.xarray.xcell_2_4.q)={vdd} v(xdut.xarray.xcell_2_4.qb)=0 v(xdut.xarray.xcell_2_5.q)=0 v(xdut.xarray.xcell_2_5.qb)={vdd} v(xdut.xarray.xcell_2_6.q)={vdd} v(xdut.xarray.xcell_2_6.qb)=0 v(xdut.xarray.xcell_2_7.q)=0 v(xdut.xarray.xcell_2_7.qb)={vdd}
.ic v(xdut.xarray.xcell_2_8.q)={vdd} v(xdut.xarray.xcell_2_8.qb)=0 v(xdut.xarray.xcell_2_9.q)=0 v(xdut.xarray.xcell_2_9.qb)={vdd} v(xdut.xarray.xcell_2_10.q)={vdd} v(xdut.xarray.xcell_2_10.qb)=0 v(xdut.xarray.xcell_2_11.q)=0 v(xdut.xarray.xcell_2_11.qb)={vdd}
.ic v(xdut.xarray.xcell_2_12.q)={vdd} v(xdut.xarray.xcell_2_12.qb)=0 v(xdut.xarray.xcell_2_13.q)=0 v(xdut.xarray.xcell_2_13.qb)={vdd} v(xdut.xarray.xcell_2_14.q)={vdd} v(xdut.xarray.xcell_2_14.qb)=0 v(xdut.xarray.xcell_2_15.q)=0 v(xdut.xarray.xcell_2_15.qb)={vdd}
.ic v(xdut.xarray.xcell_3_0.q)=0 v(xdut.xarray.xcell_3_0.qb)={vdd} v(xdut.xarray.xcell_3_1.q)={vdd} v(xdut.xarray.xcell_3_1.qb)=0 v(xdut.xarray.xcell_3_2.q)=0 v(xdut.xarray.xcell_3_2.qb)={vdd} v(xdut.xarray.xcell_3_3.q)={vdd} v(xdut.xarray.xcell_3_3.qb)=0
.ic v(xdut.xarray.xcell_3_4.q)=0 v(xdut.xarray.xcell_3_4.qb)={vdd} v(xdut.xarray.xcell_3_5.q)={vdd} v(xdut.xarray.xcell_3_5.qb)=0 v(xdut.xarray.xcell_3_6.q)=0 v(xdut.xarray.xcell_3_6.qb)={vdd} v(xdut.xarray.xcell_3_7.q)={vdd} v(xdut.xarray.xcell_3_7.qb)=0
.ic v(xdut.xarray.xcell_3_8.q)=0 v(xdut.xarray.xcell_3_8.qb)={vdd} v(xdut.xarray.xcell_3_9.q)={vdd} v(xdut.xarray.xcell_3_9.qb)=0 v(xdut.xarray.xcell_3_10.q)=0 v(xdut.xarray.xcell_3_10.qb)={vdd} v(xdut.xarray.xcell_3_11.q)={vdd} v(xdut.xarray.xcell_3_11.qb)=0
.ic v(xdut.xarray.xcell_3_12.q)=0 v(xdut.xarray.xcell_3_12.qb)={vdd} v(xdut.xarray.xcell_3_13.q)={vdd} v(xdut.xarray.xcell_3_13.qb)=0 v(xdut.xarray.xcell_3_14.q)=0 v(xdut.xarray.xcell_3_14.qb)={vdd} v(xdut.xarray.xcell_3_15.q)={vdd} v(xdut.xarray.xcell_3_15.qb)=0
.ic v(xdut.xarray.xcell_4_0.q)={vdd} v(xdut.xarray.xcell_4_0.qb)=0 v(xdut.xarray.xcell_4_1.q)=0 v(xdut.xarray.xcell_4_1.qb)={vdd} v(xdut.xarray.xcell_4_2.q)={vdd} v(xdut.xarray.xcell_4_2.qb)=0 v(xdut.xarray.xcell_4_3.q)=0 v(xdut.xarray.xcell_4_3.qb)={vdd}
.ic v(xdut.xarray.xcell_4_4.q)={vdd} v(xdut.xarray.xcell_4_4.qb)=0 v(xdut.xarray.xcell_4_5.q)=0 v(xdut.xarray.xcell_4_5.qb)={vdd} v(xdut.xarray.xcell_4_6.q)={vdd} v(xdut.xarray.xcell_4_6.qb)=0 v(xdut.xarray.xcell_4_7.q)=0 v(xdut.xarray.xcell_4_7.qb)={vdd}
.ic v(xdut.xarray.xcell_4_8.q)={vdd} v(xdut.xarray.xcell_4_8.qb)=0 v(xdut.xarray.xcell_4_9.q)=0 v(xdut.xarray.xcell_4_9.qb)={vdd} v(xdut.xarray.xcell_4_10.q)={vdd} v(xdut.xarray.xcell_4_10.qb)=0 v(xdut.xarray.xcell_4_11.q)=0 v(xdut.xarray.xcell_4_11.qb)={vdd}
.ic v(xdut.xarray.xcell_4_12.q)={vdd} v(xdut.xarray.xcell_4_12.qb)=0 v(xdut.xarray.xcell_4_13.q)=0 v(xdut.xarray.xcell_4_13.qb)={vdd} v(xdut.xarray.xcell_4_14.q)={vdd} v(xdut.xarray.xcell_4_14.qb)=0 v(xdut.xarray.xcell_4_15.q)=0 v(xdut.xarray.xcell_4_15.qb)={vdd}
.ic v(xdut.xarray.xcell_5_0.q)=0 v(xdut.xarray.xcell_5_0.qb)={vdd} v(xdut.xarray.xcell_5_1.q)={vdd} v(xdut.xarray.xcell_5_1.qb)=0 v(xdut.xarray.xcell_5_2.q)=0 v(xdut.xarray.xcell_5_2.qb)={vdd} v(xdut.xarray.xcell_5_3.q)={vdd} v(xdut.xarray.xcell_5_3.qb)=0
.ic v(xdut.xarray.xcell_5_4.q)=0 v(xdut.xarray.xcell_5_4.qb)={vdd} v(xdut.xarray.xcell_5_5.q)={vdd} v(xdut.xarray.xcell_5_5.qb)=0 v(xdut.xarray.xcell_5_6.q)=0 v(xdut.xarray.xcell_5_6.qb)={vdd} v(xdut.xarray.xcell_5_7.q)={vdd} v(xdut.xarray.xcell_5_7.qb)=0
.ic v(xdut.xarray.xcell_5_8.q)=0 v(xdut.xarray.xcell_5_8.qb)={vdd} v(xdut.xarray.xcell_5_9.q)={vdd} v(xdut.xarray.xcell_5_9.qb)=0 v(xdut.xarray.xcell_5_10.q)=0 v(xdut.xarray.xcell_5_10.qb)={vdd} v(xdut.xarray.xcell_5_11.q)={vdd} v(xdut.xarray.xcell_5_11.qb)=0
.ic v(xdut.xarray.xcell_5_12.q)=0 v(xdut.xarray.xcell_5_12.qb)={vdd} v(xdut.xarray.xcell_5_13.q)={vdd} v(xdut.xarray.xcell_5_13.qb)=0 v(xdut.xarray.xcell_5_14.q)=0 v(xdut.xarray.xcell_5_14.qb)={vdd} v(xdut.xarray.xcell_5_15.q)={vdd} v(xdut.xarray.xcell_5_15.qb)=0
.ic v(xdut.xarray.xcell_6_0.q)={vdd} v(xdut.xarray.xcell_6_0.qb)=0 v(xdut.xarray.xcell_6_1.q)=0 v(xdut.xarray.xcell_6_1.qb)={vdd} v(xdut.xarray.xcell_6_2.q)={vdd} v(xdut.xarray.xcell_6_2.qb)=0 v(xdut.xarray.xcell_6_3.q)=0 v(xdut.xarray.xcell_6_3.qb)={vdd}
.ic v(xdut.xarray.xcell_6_4.q)={vdd} v(xdut.xarray.xcell_6_4.qb)=0 v(xdut.xarray.xcell_6_5.q)=0 v(xdut.xarray.xcell_6_5.qb)={vdd} v(xdut.xarray.xcell_6_6.q)={vdd} v(xdut.xarray.xcell_6_6.qb)=0 v(xdut.xarray.xcell_6_7.q)=0 v(xdut.xarray.xcell_6_7.qb)={vdd}
.ic v(xdut.xarray.xcell_6_8.q)={vdd} v(xdut.xarray.xcell_6_8.qb)=0 v(xdut.xarray.xcell_6_9.q)=0 v(xdut.xarray.xcell_6_9.qb)={vdd} v(xdut.xarray.xcell_6_10.q)={vdd} v(xdut.xarray.xcell_6_10.qb)=0 v(xdut.xarray.xcell_6_11.q)=0 v(xdut.xarray.xcell_6_11.qb)={vdd}
.ic v(xdut.xarray.xcell_6_12.q)={vdd} v(xdut.xarray.xcell_6_12.qb)=0 v(xdut.xarray.xcell_6_13.q)=0 v(xdut.xarray.xcell_6_13.qb)={vdd} v(xdut.xarray.xcell_6_14.q)={vdd} v(xdut.xarray.xcell_6_14.qb)=0 v(xdut.xarray.xcell_6_15.q)=0 v(xdut.xarray.xcell_6_15.qb)={vdd}
.ic v(xdut.xarray.xcell_7_0.q)=0 v(xdut.xarray.xcell_7_0.qb)={vdd} v(xdut.xarray.xcell_7_1.q)={vdd} v(xdut.xarray.xcell_7_1.qb)=0 v(xdut.xarray.xcell_7_2.q)=0 v(xdut.xarray.xcell_7_2.qb)={vdd} v(xdut.xarray.xcell_7_3.q)={vdd} v(xdut.xarray.xcell_7_3.qb)=0
.ic v(xdut.xarray.xcell_7_4.q)=0 v(xdut.xarray.xcell_7_4.qb)={vdd} v(xdut.xarray.xcell_7_5.q)={vdd} v(xdut.xarray.xcell_7_5.qb)=0 v(xdut.xarray.xcell_7_6.q)=0 v(xdut.xarray.xcell_7_6.qb)={vdd} v(xdut.xarray.xcell_7_7.q)={vdd} v(xdut.xarray.xcell_7_7.qb)=0
.ic v(xdut.xarray.xcell_7_8.q)=0 v(xdut.xarray.xcell_7_8.qb)={vdd} v(xdut.xarray.xcell_7_9.q)={vdd} v(xdut.xarray.xcell_7_9.qb)=0 v(xdut.xarray.xcell_7_10.q)=0 v(xdut.xarray.xcell_7_10.qb)={vdd} v(xdut.xarray.xcell_7_11.q)={vdd} v(xdut.xarray.xcell_7_11.qb)=0
.ic v(xdut.xarray.xcell_7_12.q)=0 v(xdut.xarray.xcell_7_12.qb)={vdd} v(xdut.xarray.xcell_7_13.q)={vdd} v(xdut.xarray.xcell_7_13.qb)=0 v(xdut.xarray.xcell_7_14.q)=0 v(xdut.xarray.xcell_7_14.qb)={vdd} v(xdut.xarray.xcell_7_15.q)={vdd} v(xdut.xarray.xcell_7_15.qb)=0
.ic v(xdut.xarray.xcell_8_0.q)={vdd} v(xdut.xarray.xcell_8_0.qb)=0 v(xdut.xarray.xcell_8_1.q)=0 v(xdut.xarray.xcell_8_1.qb)={vdd} v(xdut.xarray.xcell_8_2.q)={vdd} v(xdut.xarray.xcell_8_2.qb)=0 v(xdut.xarray.xcell_8_3.q)=0 v(xdut.xarray.xcell_8_3.qb)={vdd}
.ic v(xdut.xarray.xcell_8_4.q)={vdd} v(xdut.xarray.xcell_8_4.qb)=0 v(xdut.xarray.xcell_8_5.q)=0 v(xdut.xarray.xcell_8_5.qb)={vdd} v(xdut.xarray.xcell_8_6.q)={vdd} v(xdut.xarray.xcell_8_6.qb)=0 v(xdut.xarray.xcell_8_7.q)=0 v(xdut.xarray.xcell_8_7.qb)={vdd}
.ic v(xdut.xarray.xcell_8_8.q)={vdd} v(xdut.xarray.xcell_8_8.qb)=0 v(xdut.xarray.xcell_8_9.q)=0 v(xdut.xarray.xcell_8_9.qb)={vdd} v(xdut.xarray.xcell_8_10.q)={vdd} v(xdut.xarray.xcell_8_10.qb)=0 v(xdut.xarray.xcell_8_11.q)=0 v(xdut.xarray.xcell_8_11.qb)={vdd}
.ic v(xdut.xarray.xcell_8_12.q)={vdd} v(xdut.xarray.xcell_8_12.qb)=0 v(xdut.xarray.xcell_8_13.q)=0 v(xdut.xarray.xcell_8_13.qb)={vdd} v(xdut.xarray.xcell_8_14.q)={vdd} v(xdut.xarray.xcell_8_14.qb)=0 v(xdut.xarray.xcell_8_15.q)=0 v(xdut.xarray.xcell_8_15.qb)={vdd}
.ic v(xdut.xarray.xcell_9_0.q)=0 v(xdut.xarray.xcell_9_0.qb)={vdd} v(xdut.xarray.xcell_9_1.q)={vdd} v(xdut.xarray.xcell_9_1.qb)=0 v(xdut.xarray.xcell_9_2.q)=0 v(xdut.xarray.xcell_9_2.qb)={vdd} v(xdut.xarray.xcell_9_3.q)={vdd} v(xdut.xarray.xcell_9_3.qb)=0
.ic v(xdut.xarray.xcell_9_4.q)=0 v(xdut.xarray.xcell_9_4.qb)={vdd} v(xdut.xarray.xcell_9_5.q)={vdd} v(xdut.xarray.xcell_9_5.qb)=0 v(xdut.xarray.xcell_9_6.q)=0 v(xdut.xarray.xcell_9_6.qb)={vdd} v(xdut.xarray.xcell_9_7.q)={vdd} v(xdut.xarray.xcell_9_7.qb)=0
.ic v(xdut.xarray.xcell_9_8.q)=0 v(xdut.xarray.xcell_9_8.qb)={vdd} v(xdut.xarray.xcell_9_9.q)={vdd} v(xdut.xarray.xcell_9_9.qb)=0 v(xdut.xarray.xcell_9_10.q)=0 v(xdut.xarray.xcell_9_10.qb)={vdd} v(xdut.xarray.xcell_9_11.q)={vdd} v(xdut.xarray.xcell_9_11.qb)=0
.ic v(xdut.xarray.xcell_9_12.q)=0 v(xdut.xarray.xcell_9_12.qb)={vdd} v(xdut.xarray.xcell_9_13.q)={vdd} v(xdut.xarray.xcell_9_13.qb)=0 v(xdut.xarray.xcell_9_14.q)=0 v(xdut.xarray.xcell_9_14.qb)={vdd} v(xdut.xarray.xcell_9_15.q)={vdd} v(xdut.xarray.xcell_9_15.qb)=0
.ic v(xdut.xarray.xcell_10_0.q)={vdd} v(xdut.xarray.xcell_10_0.qb)=0 v(xdut.xarray.xcell_10_1.q)=0 v(xdut.xarray.xcell_10_1.qb)={vdd} v(xdut.xarray.xcell_10_2.q)={vdd} v(xdut.xarray.xcell_10_2.qb)=0 v(xdut.xarray.xcell_10_3.q)=0 v(xdut.xarray.xcell_10_3.qb)={vdd}
.ic v(xdut.xarray.xcell_10_4.q)={vdd} v(xdut.xarray.xcell_10_4.qb)=0 v(xdut.xarray.xcell_10_5.q)=0 v(xdut.xarray.xcell_10_5.qb)={vdd} v(xdut.xarray.xcell_10_6.q)={vdd} v(xdut.xarray.xcell_10_6.qb)=0 v(xdut.xarray.xcell_10_7.q)=0 v(xdut.xarray.xcell_10_7.qb)={vdd}
.ic v(xdut.xarray.xcell_10_8.q)={vdd} v(xdut.xarray.xcell_10_8.qb)=0 v(xdut.xarray.xcell_10_9.q)=0 v(xdut.xarray.xcell_10_9.qb)={vdd} v(xdut.xarray.xcell_10_10.q)={vdd} v(xdut.xarray.xcell_10_10.qb)=0 v(xdut.xarray.xcell_10_11.q)=0 v(xdut.xarray.xcell_10_11.qb)={vdd}
.ic v(xdut.xarray.xcell_10_12.q)={vdd} v(xdut.xarray.xcell_10_12.qb)=0 v(xdut.xarray.xcell_10_13.q)=0 v(xdut.xarray.xcell_10_13.qb)={vdd} v(xdut.xarray.xcell_10_14.q)={vdd} v(xdut.xarray.xcell_10_14.qb)=0 v(xdut.xarray.xcell_10_15.q)=0 v(xdut.xarray.xcell_10_15.qb)={vdd}
.ic v(xdut.xarray.xcell_11_0.q)=0 v(xdut.xarray.xcell_11_0.qb)={vdd} v(xdut.xarray.xcell_11_1.q)={vdd} v(xdut.xarray.xcell_11_1.qb)=0 v(xdut.xarray.xcell_11_2.q)=0 v(xdut.xarray.xcell_11_2.qb)={vdd} v(xdut.xarray.xcell_11_3.q)={vdd} v(xdut.xarray.xcell_11_3.qb)=0
.ic v(xdut.xarray.xcell_11_4.q)=0 v(xdut.xarray.xcell_11_4.qb)={vdd} v(xdut.xarray.xcell_11_5.q)={vdd} v(xdut.xarray.xcell_11_5.qb)=0 v(xdut.xarray.xcell_11_6.q)=0 v(xdut.xarray.xcell_11_6.qb)={vdd} v(xdut.xarray.xcell_11_7.q)={vdd} v(xdut.xarray.xcell_11_7.qb)=0
.ic v(xdut.xarray.xcell_11_8.q)=0 v(xdut.xarray.xcell_11_8.qb)={vdd} v(xdut.xarray.xcell_11_9.q)={vdd} v(xdut.xarray.xcell_11_9.qb)=0 v(xdut.xarray.xcell_11_10.q)=0 v(xdut.xarray.xcell_11_10.qb)={vdd} v(xdut.xarray.xcell_11_11.q)={vdd} v(xdut.xarray.xcell_11_11.qb)=0
.ic v(xdut.xarray.xcell_11_12.q)=0 v(xdut.xarray.xcell_11_12.qb)={vdd} v(xdut.xarray.xcell_11_13.q)={vdd} v(xdut.xarray.xcell_11_13.qb)=0 v(xdut.xarray.xcell_11_14.q)=0 v(xdut.xarray.xcell_11_14.qb)={vdd} v(xdut.xarray.xcell_11_15.q)={vdd} v(xdut.xarray.xcell_11_15.qb)=0
.ic v(xdut.xarray.xcell_12_0.q)={vdd} v(xdut.xarray.xcell_12_0.qb)=0 v(xdut.xarray.xcell_12_1.q)=0 v(xdut.xarray.xcell_12_1.qb)={vdd} v(xdut.xarray.xcell_12_2.q)={vdd} v(xdut.xarray.xcell_12_2.qb)=0 v(xdut.xarray.xcell_12_3.q)=0 v(xdut.xarray.xcell_12_3.qb)={vdd}
.ic v(xdut.xarray.xcell_12_4.q)={vdd} v(xdut.xarray.xcell_12_4.qb)=0 v(xdut.xarray.xcell_12_5.q)=0 v(xdut.xarray.xcell_12_5.qb)={vdd} v(xdut.xarray.xcell_12_6.q)={vdd} v(xdut.xarray.xcell_12_6.qb)=0 v(xdut.xarray.xcell_12_7.q)=0 v(xdut.xarray.xcell_12_7.qb)={vdd}
.ic v(xdut.xarray.xcell_12_8.q)={vdd} v(xdut.xarray.xcell_12_8.qb)=0 v(xdut.xarray.xcell_12_9.q)=0 v(xdut.xarray.xcell_12_9.qb)={vdd} v(xdut.xarray.xcell_12_10.q)={vdd} v(xdut.xarray.xcell_12_10.qb)=0 v(xdut.xarray.xcell_12_11.q)=0 v(xdut.xarray.xcell_12_11.qb)={vdd}
.ic v(xdut.xarray.xcell_12_12.q)={vdd} v(xdut.xarray.xcell_12_12.qb)=0 v(xdut.xarray.xcell_12_13.q)=0 v(xdut.xarray.xcell_12_13.qb)={vdd} v(xdut.xarray.xcell_12_14.q)={vdd} v(xdut.xarray.xcell_12_14.qb)=0 v(xdut.xarray.xcell_12_15.q)=0 v(xdut.xarray.xcell_12_15.qb)={vdd}
.ic v(xdut.xarray.xcell_13_0.q)=0 v(xdut.xarray.xcell_13_0.qb)={vdd} v(xdut.xarray.xcell_13_1.q)={vdd} v(xdut.xarray.xcell_13_1.qb)=0 v(xdut.xarray.xcell_13_2.q)=0 v(xdut.xarray.xcell_13_2.qb)={vdd} v(xdut.xarray.xcell_13_3.q)={vdd} v(xdut.xarray.xcell_13_3.qb)=0
.ic v(xdut.xarray.xcell_13_4.q)=0 v(xdut.xarray.xcell_13_4.qb)={vdd} v(xdut.xarray.xcell_13_5.q)={vdd} v(xdut.xarray.xcell_13_5.qb)=0 v(xdut.xarray.xcell_13_6.q)=0 v(xdut.xarray.xcell_13_6.qb)={vdd} v(xdut.xarray.xcell_13_7.q)={vdd} v(xdut.xarray.xcell_13_7.qb)=0
.ic v(xdut.xarray.xcell_13_8.q)=0 v(xdut.xarray.xcell_13_8.qb)={vdd} v(xdut.xarray.xcell_13_9.q)={vdd} v(xdut.xarray.xcell_13_9.qb)=0 v(xdut.xarray.xcell_13_10.q)=0 v(xdut.xarray.xcell_13_10.qb)={vdd} v(xdut.xarray.xcell_13_11.q)={vdd} v(xdut.xarray.xcell_13_11.qb)=0
.ic v(xdut.xarray.xcell_13_12.q)=0 v(xdut.xarray.xcell_13_12.qb)={vdd} v(xdut.xarray.xcell_13_13.q)={vdd} v(xdut.xarray.xcell_13_13.qb)=0 v(xdut.xarray.xcell_13_14.q)=0 v(xdut.xarray.xcell_13_14.qb)={vdd} v(xdut.xarray.xcell_13_15.q)={vdd} v(xdut.xarray.xcell_13_15.qb)=0
.ic v(xdut.xarray.xcell_14_0.q)={vdd} v(xdut.xarray.xcell_14_0.qb)=0 v(xdut.xarray.xcell_14_1.q)=0 v(xdut.xarray.xcell_14_1.qb)={vdd} v(xdut.xarray.xcell_14_2.q)={vdd} v(xdut.xarray.xcell_14_2.qb)=0 v(xdut.xarray.xcell_14_3.q)=0 v(xdut.xarray.xcell_14_3.qb)={vdd}
.ic v(xdut.xarray.xcell_14_4.q)={vdd} v(xdut.xarray.xcell_14_4.qb)=0 v(xdut.xarray.xcell_14_5.q)=0 v(xdut.xarray.xcell_14_5.qb)={vdd} v(xdut.xarray.xcell_14_6.q)={vdd} v(xdut.xarray.xcell_14_6.qb)=0 v(xdut.xarray.xcell_14_7.q)=0 v(xdut.xarray.xcell_14_7.qb)={vdd}
.ic v(xdut.xarray.xcell_14_8.q)={vdd} v(xdut.xarray.xcell_14_8.qb)=0 v(xdut.xarray.xcell_14_9.q)=0 v(xdut.xarray.xcell_14_9.qb)={vdd} v(xdut.xarray.xcell_14_10.q)={vdd} v(xdut.xarray.xcell_14_10.qb)=0 v(xdut.xarray.xcell_14_11.q)=0 v(xdut.xarray.xcell_14_11.qb)={vdd}
.ic v(xdut.xarray.xcell_14_12.q)={vdd} v(xdut.xarray.xcell_14_12.qb)=0 v(xdut.xarray.xcell_14_13.q)=0 v(xdut.xarray.xcell_14_13.qb)={vdd} v(xdut.xarray.xcell_14_14.q)={vdd} v(xdut.xarray.xcell_14_14.qb)=0 v(xdut.xarray.xcell_14_15.q)=0 v(xdut.xarray.xcell_14_15.qb)={vdd}
.ic v(xdut.xarray.xcell_15_0.q)=0 v(xdut.xarray.xcell_15_0.qb)={vdd} v(xdut.xarray.xcell_15_1.q)={vdd} v(xdut.xarray.xcell_15_1.qb)=0 v(xdut.xarray.xcell_15_2.q)=0 v(xdut.xarray.xcell_15_2.qb)={vdd} v(xdut.xarray.xcell_15_3.q)={vdd} v(xdut.xarray.xcell_15_3.qb)=0
.ic v(xdut.xarray.xcell_15_4.q)=0 v(xdut.xarray.xcell_15_4.qb)={vdd} v(xdut.xarray.xcell_15_5.q)={vdd} v(xdut.xarray.xcell_15_5.qb)=0 v(xdut.xarray.xcell_15_6.q)=0 v(xdut.xarray.xcell_15_6.qb)={vdd} v(xdut.xarray.xcell_15_7.q)={vdd} v(xdut.xarray.xcell_15_7.qb)=0
.ic v(xdut.xarray.xcell_15_8.q)=0 v(xdut.xarray.xcell_15_8.qb)={vdd} v(xdut.xarray.xcell_15_9.q)={vdd} v(xdut.xarray.xcell_15_9.qb)=0 v(xdut.xarray.xcell_15_10.q)=0 v(xdut.xarray.xcell_15_10.qb)={vdd} v(xdut.xarray.xcell_15_11.q)={vdd} v(xdut.xarray.xcell_15_11.qb)=0
.ic v(xdut.xarray.xcell_15_12.q)=0 v(xdut.xarray.xcell_15_12.qb)={vdd} v(xdut.xarray.xcell_15_13.q)={vdd} v(xdut.xarray.xcell_15_13.qb)=0 v(xdut.xarray.xcell_15_14.q)=0 v(xdut.xarray.xcell_15_14.qb)={vdd} v(xdut.xarray.xcell_15_15.q)={vdd} v(xdut.xarray.xcell_15_15.qb)=0

* RUN
* The periphery supply decays through leakage alone once the header is off, which takes microseconds,
* so the current is averaged over the last microsecond of a 20 us run.
.save v(xdut.vddp) i(vcore) i(varray) i(vsense) i(vio)
.control
tran 1n 20u 0 50n
meas tran core_a avg i(vcore) from=19u to=20u
meas tran array_a avg i(varray) from=19u to=20u
meas tran sense_a avg i(vsense) from=19u to=20u
meas tran io_a avg i(vio) from=19u to=20u
meas tran vddp_v find v(xdut.vddp) at=20u
let core_ua = -core_a * 1e6
let array_ua = -array_a * 1e6
let sense_ua = -sense_a * 1e6
let io_ua = -io_a * 1e6
let total_ua = core_ua + array_ua + sense_ua + io_ua
echo "leakage_ua = $&total_ua"
echo "leakage_core_ua = $&core_ua"
echo "leakage_array_ua = $&array_ua"
echo "leakage_sense_ua = $&sense_ua"
echo "leakage_io_ua = $&io_ua"
echo "standby_vddp_v = $&vddp_v"
.endc
.end
