Seltide standby bench, supply current with power-down asserted

* DESIGN
.include $ROOT/cells/array.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/seltide.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Every supply ramps up with PD high, which is the reset sequence: the sequencer, the ready latch and the
* dummy cells are set by PD and the reset device, and the array keeps the state it powered up in.
Vcore vdd 0 PWL(0 0 20n {vdd})
Varray vdda 0 PWL(0 0 20n {vdd})
Vsense vdds 0 PWL(0 0 20n {vdd})
Vio vddio 0 PWL(0 0 20n {vdd})
Vdrive vdrive 0 PWL(0 0 20n {vdd})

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
