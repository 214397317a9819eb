Seltide model stages, read of rows 0 and 15 and write of row 0 on one data column and the dummy column

* DESIGN
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Vsense vdds 0 {vdd}
Varray vdda 0 {vdd}
Vdrive vdrive 0 {vdd}

* ACCESS
* The control section sets these for each of its three accesses. With ACCESSES at 1 it makes the read of
* row 0 alone.
.param accesses = 3
.param read = 1
.param row15 = 0
.param stored = 0

* LOADS
* Access gates of one absent data cell on a word line.
.param access_gates = 3f
* Bitline wire of the 16 rows, as in the array netlist.
.param bitline_wire = 11f

* TIMING
* REQ comes 4 ns after PD falls. The periphery supply is only at half of VDD 1 ns after the release at ss_cold,
* and a request before READY waits for it, which the macro's pattern never does.
.param edge = 50p
.param t_ready = 1n
.param t_setup = 0.5n
.param t_request = 5n
.param t_stop = 13n

* DRIVERS
* PD high, then low for ready. The predecoder lines of the row read are active low.
Vpd_source pd_ramp 0 PWL(0 {vdd} {t_ready} {vdd} {t_ready+edge} 0)
Vrw_source rw_ramp 0 {read*vdd}
Vreq_source req_ramp 0 PWL(0 0 {t_request} 0 {t_request+edge} {vdd})
Vlow0_source low0_ramp 0 PWL(0 {vdd} {t_request-t_setup} {vdd} {t_request-t_setup+edge} {row15*vdd})
Vlow3_source low3_ramp 0 PWL(0 {vdd} {t_request-t_setup} {vdd} {t_request-t_setup+edge} {(1-row15)*vdd})
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_rw rw_ramp 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_low0 low0_ramp 0 0 vdrive vdrive low0 sky130_fd_sc_hd__buf_2
xdrive_low3 low3_ramp 0 0 vdrive vdrive low3 sky130_fd_sc_hd__buf_2
* No completion tree here, so RDONE stays low.
xhold_rdone vdd 0 0 vdd vdd rdone sky130_fd_sc_hd__inv_1
* PDB for the Q drivers' clamps, as the io's power-down buffer gives it.
xpower_down pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_1

* INPUT BUFFERS
xbuffer_req req req_in vdd 0 input_buffer
xbuffer_rw rw rw_in vdd 0 input_buffer

* PERIPHERY SUPPLY
xheader pd vdd vddp power_switch

* SEQUENCER
xsequencer req_in rw_in pd rdone det bld restored pcb rst wlen we rdenb wdone ackb vdd 0 sequencer

* ACK DRIVER
* Drives a buf_2 input and 20 fF of wire, as at the pin.
xack ackb pd ack vdd 0 ack_driver
xload_ack ack 0 0 vdrive vdrive ack_load sky130_fd_sc_hd__buf_2
cload_ack ack 0 20f

* ROW DECODER
* Row 0 takes the lines L0 and H0, row 15 the lines L3 and H3.
xrows low0 vdd vdd low3 low0 vdd vdd low3 off wdone pd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* DATA COLUMN
xcell0 wl0 bl blb vdda 0 bitcell
xcell1 wl1 bl blb vdda 0 bitcell
xcell2 wl2 bl blb vdda 0 bitcell
xcell3 wl3 bl blb vdda 0 bitcell
xcell4 wl4 bl blb vdda 0 bitcell
xcell5 wl5 bl blb vdda 0 bitcell
xcell6 wl6 bl blb vdda 0 bitcell
xcell7 wl7 bl blb vdda 0 bitcell
xcell8 wl8 bl blb vdda 0 bitcell
xcell9 wl9 bl blb vdda 0 bitcell
xcell10 wl10 bl blb vdda 0 bitcell
xcell11 wl11 bl blb vdda 0 bitcell
xcell12 wl12 bl blb vdda 0 bitcell
xcell13 wl13 bl blb vdda 0 bitcell
xcell14 wl14 bl blb vdda 0 bitcell
xcell15 wl15 bl blb vdda 0 bitcell
xcolumn pcb we sae pdb 0 bl blb done q vddp vdds vdd 0 column

* DUMMY COLUMN
xdummy wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bld blbd0 blbd1 blbd2 blbd3 pcb rst we rdenb wlen sae off det write_done restored vddp vdda 0 dummy_column

* GATE DELAY
* A chain of inverters at a fan-out of four, started by REQ. Its stage delay scales the delay chain
* that the model compares with the dummy column.
.subckt fanout_stage IN OUT VDD VSS
Xinvert_p OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xinvert_n OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Three more inputs of the same size load each stage.
Xload_p LOAD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.6804 as=0.6804 pd=5.58 ps=5.58
Xload_n LOAD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.78 ps=3.78
.ends
xbuffer_chain req chain0 vdd 0 input_buffer
xchain1 chain0 chain1 vdd 0 fanout_stage
xchain2 chain1 chain2 vdd 0 fanout_stage
xchain3 chain2 chain3 vdd 0 fanout_stage
xchain4 chain3 chain4 vdd 0 fanout_stage
xchain5 chain4 chain5 vdd 0 fanout_stage
xchain6 chain5 chain6 vdd 0 fanout_stage

* WIRE LOADS
* As in the macro. Each word line also carries the access gates of the 15 absent data cells.
cwire_wl0 wl0 0 {22.4f+15*access_gates}
cwire_wl1 wl1 0 {22.4f+15*access_gates}
cwire_wl2 wl2 0 {22.4f+15*access_gates}
cwire_wl3 wl3 0 {22.4f+15*access_gates}
cwire_wl4 wl4 0 {22.4f+15*access_gates}
cwire_wl5 wl5 0 {22.4f+15*access_gates}
cwire_wl6 wl6 0 {22.4f+15*access_gates}
cwire_wl7 wl7 0 {22.4f+15*access_gates}
cwire_wl8 wl8 0 {22.4f+15*access_gates}
cwire_wl9 wl9 0 {22.4f+15*access_gates}
cwire_wl10 wl10 0 {22.4f+15*access_gates}
cwire_wl11 wl11 0 {22.4f+15*access_gates}
cwire_wl12 wl12 0 {22.4f+15*access_gates}
cwire_wl13 wl13 0 {22.4f+15*access_gates}
cwire_wl14 wl14 0 {22.4f+15*access_gates}
cwire_wl15 wl15 0 {22.4f+15*access_gates}
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}
cwire_off off 0 33.5f
cwire_rst rst 0 2f
cwire_rdenb rdenb 0 2f
cwire_wlen wlen 0 2f
* COLUMN OUTPUT LOADS
* DONE takes a C-element input, about 4 fF of gates, and its wire. Q takes the pin's load.
cload_done done 0 6.8f
xload_q q 0 0 vdrive vdrive q_load sky130_fd_sc_hd__buf_2
cload_q q 0 20f

* OTHER COLUMNS
* The periphery of the 15 other columns loads SAE, PCB and WE as in the macro. Their bitlines carry
* about a bitline's capacitance and no cells, so their amplifiers see no split.
xother1 pcb we sae pdb 0 bl_other1 blb_other1 done_other1 q_other1 vddp vdds vdd 0 column
cbl_other1 bl_other1 0 28f
cblb_other1 blb_other1 0 28f
xother2 pcb we sae pdb 0 bl_other2 blb_other2 done_other2 q_other2 vddp vdds vdd 0 column
cbl_other2 bl_other2 0 28f
cblb_other2 blb_other2 0 28f
xother3 pcb we sae pdb 0 bl_other3 blb_other3 done_other3 q_other3 vddp vdds vdd 0 column
cbl_other3 bl_other3 0 28f
cblb_other3 blb_other3 0 28f
xother4 pcb we sae pdb 0 bl_other4 blb_other4 done_other4 q_other4 vddp vdds vdd 0 column
cbl_other4 bl_other4 0 28f
cblb_other4 blb_other4 0 28f
xother5 pcb we sae pdb 0 bl_other5 blb_other5 done_other5 q_other5 vddp vdds vdd 0 column
cbl_other5 bl_other5 0 28f
cblb_other5 blb_other5 0 28f
xother6 pcb we sae pdb 0 bl_other6 blb_other6 done_other6 q_other6 vddp vdds vdd 0 column
cbl_other6 bl_other6 0 28f
cblb_other6 blb_other6 0 28f
xother7 pcb we sae pdb 0 bl_other7 blb_other7 done_other7 q_other7 vddp vdds vdd 0 column
cbl_other7 bl_other7 0 28f
cblb_other7 blb_other7 0 28f
xother8 pcb we sae pdb 0 bl_other8 blb_other8 done_other8 q_other8 vddp vdds vdd 0 column
cbl_other8 bl_other8 0 28f
cblb_other8 blb_other8 0 28f
xother9 pcb we sae pdb 0 bl_other9 blb_other9 done_other9 q_other9 vddp vdds vdd 0 column
cbl_other9 bl_other9 0 28f
cblb_other9 blb_other9 0 28f
xother10 pcb we sae pdb 0 bl_other10 blb_other10 done_other10 q_other10 vddp vdds vdd 0 column
cbl_other10 bl_other10 0 28f
cblb_other10 blb_other10 0 28f
xother11 pcb we sae pdb 0 bl_other11 blb_other11 done_other11 q_other11 vddp vdds vdd 0 column
cbl_other11 bl_other11 0 28f
cblb_other11 blb_other11 0 28f
xother12 pcb we sae pdb 0 bl_other12 blb_other12 done_other12 q_other12 vddp vdds vdd 0 column
cbl_other12 bl_other12 0 28f
cblb_other12 blb_other12 0 28f
xother13 pcb we sae pdb 0 bl_other13 blb_other13 done_other13 q_other13 vddp vdds vdd 0 column
cbl_other13 bl_other13 0 28f
cblb_other13 blb_other13 0 28f
xother14 pcb we sae pdb 0 bl_other14 blb_other14 done_other14 q_other14 vddp vdds vdd 0 column
cbl_other14 bl_other14 0 28f
cblb_other14 blb_other14 0 28f
xother15 pcb we sae pdb 0 bl_other15 blb_other15 done_other15 q_other15 vddp vdds vdd 0 column
cbl_other15 bl_other15 0 28f
cblb_other15 blb_other15 0 28f
cwire_sae sae 0 22.4f
cwire_pcb pcb 0 22.4f
cwire_we we 0 22.4f
cwire_pdb pdb 0 22.4f

* ARRAY STATE
* Rows 0 and 15 hold STORED and the others the opposite bit.
.ic v(xcell0.q)={stored*vdd} v(xcell0.qb)={(1-stored)*vdd}
.ic v(xcell1.q)={(1-stored)*vdd} v(xcell1.qb)={stored*vdd}
.ic v(xcell2.q)={(1-stored)*vdd} v(xcell2.qb)={stored*vdd}
.ic v(xcell3.q)={(1-stored)*vdd} v(xcell3.qb)={stored*vdd}
.ic v(xcell4.q)={(1-stored)*vdd} v(xcell4.qb)={stored*vdd}
.ic v(xcell5.q)={(1-stored)*vdd} v(xcell5.qb)={stored*vdd}
.ic v(xcell6.q)={(1-stored)*vdd} v(xcell6.qb)={stored*vdd}
.ic v(xcell7.q)={(1-stored)*vdd} v(xcell7.qb)={stored*vdd}
.ic v(xcell8.q)={(1-stored)*vdd} v(xcell8.qb)={stored*vdd}
.ic v(xcell9.q)={(1-stored)*vdd} v(xcell9.qb)={stored*vdd}
.ic v(xcell10.q)={(1-stored)*vdd} v(xcell10.qb)={stored*vdd}
.ic v(xcell11.q)={(1-stored)*vdd} v(xcell11.qb)={stored*vdd}
.ic v(xcell12.q)={(1-stored)*vdd} v(xcell12.qb)={stored*vdd}
.ic v(xcell13.q)={(1-stored)*vdd} v(xcell13.qb)={stored*vdd}
.ic v(xcell14.q)={(1-stored)*vdd} v(xcell14.qb)={stored*vdd}
.ic v(xcell15.q)={stored*vdd} v(xcell15.qb)={(1-stored)*vdd}

* RUN
* Each access writes its own raw file, which the model reads.
.save v(req) v(req_in) v(wlen) v(we) v(wl0) v(wl15) v(blbd0) v(blbd3) v(bl) v(blb) v(sae) v(done)
.save v(det) v(wdone) v(ackb) v(ack) v(vddp) v(chain1) v(chain2) v(chain3) v(chain4) v(chain5) v(chain6)
.csparam stop = {t_stop}
.csparam accesses = {accesses}
.control
set num_threads=1
set filetype=binary
tran 2p $&stop 0 10p
write stages_read_row0.raw
if accesses = 1
  quit
end
alterparam row15 = 1
reset
tran 2p $&stop 0 10p
write stages_read_row15.raw
alterparam row15 = 0
alterparam read = 0
alterparam stored = 1
reset
tran 2p $&stop 0 10p
write stages_write_row0.raw
quit
.endc

.end
