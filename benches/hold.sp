Seltide hold bench, a read and a write of row 0 with REQ held 50 us after ACK, then an idle stretch

* DESIGN
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Split as in the macro, so the sense amplifier current reads apart from the rest.
Vcore vdd 0 {vdd}
Vsense vdds 0 {vdd}
Varray vdda 0 {vdd}
Vio vddio 0 {vdd}
Vdrive vdrive 0 {vdd}

* TIMING
* Row 0 is the row farthest from the sense amplifiers, which sit at the bottom of the bitlines.
* REQ is held t_hold after it rises. ACK rises within 5 ns, so each hold lasts at least 50 us after ACK.
.param edge = 50p
.param t_ready = 2n
.param t_setup = 0.5n
.param t_read = 5n
.param t_hold = 50.01u
.param t_gap = 20n
.param t_write = {t_read+t_hold+t_gap}
.param t_idle = 12u
.param t_stop = {t_write+t_hold+t_gap+t_idle}

* LOADS
* SAE gate load of one amplifier, its tail and two output precharge devices.
.param sae_gate = 3f
* Access gates of one absent data cell on a word line.
.param access_gates = 3f
* Bitline wire of the 16 rows, as in the array netlist.
.param bitline_wire = 11f

* DRIVERS
* PD high, then low for ready. RW high for the read and low for the write. SELECT is active low, as a
* predecoder line, and opens row 0 for both accesses.
Vpd_source pd_ramp 0 PWL(0 {vdd} {t_ready} {vdd} {t_ready+edge} 0)
Vrw_source rw_ramp 0 PWL(0 {vdd} {t_write-t_setup} {vdd} {t_write-t_setup+edge} 0)
Vreq_source req_ramp 0 PWL(0 0 {t_read} 0 {t_read+edge} {vdd} {t_read+t_hold} {vdd} {t_read+t_hold+edge} 0
+ {t_write} 0 {t_write+edge} {vdd} {t_write+t_hold} {vdd} {t_write+t_hold+edge} 0)
Vselect_source select_ramp 0 PWL(0 {vdd} {t_read-t_setup} {vdd} {t_read-t_setup+edge} 0
+ {t_write+t_hold+t_gap/2} 0 {t_write+t_hold+t_gap/2+edge} {vdd})
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_rw rw_ramp 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_select select_ramp 0 0 vdrive vdrive select sky130_fd_sc_hd__buf_2

* IO
* Address and the other data inputs sit low. D0 is high, so the write stores 1.
xio req rw 0 0 0 0 vddio 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pd
+ req_in rw_in a0_in a1_in a2_in a3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in
+ d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in pd_in pdb ackb ack vddio 0 io

* HEADERS
xperiphery_header pd_in vdd vddp power_switch
xsense_header pd_in vdds vddsp power_switch

* SEQUENCER
xsequencer req_in rw_in pd_in rdone det bld restored pcb rst wlen we rdenb wdone ackb vdd 0 sequencer

* ROW DECODER
* Row 0 is selected by the low lines L0 and H0. The other predecoder lines stay high, so their rows
* are held low by their own drivers.
xrows select vddp vddp vddp select vddp vddp vddp off wdone pd_in
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* DATA COLUMN
* Row 0 holds 0 and the other rows 1, so every unselected cell leaks onto BLB, the side that stays high.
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
xcolumn pcb we sae pdb d0_in bl blb done q vddp vddsp vddio 0 column

* DUMMY COLUMN
xdummy wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bld blbd0 blbd1 blbd2 blbd3 pcb rst we rdenb wlen sae off det write_done restored vddp vdda 0 dummy_column

* COMPLETION
* Every column input takes the one data column's DONE, so RDONE rises when that column is done.
xcompletion done done done done done done done done done done done done done done done done rdone vddp 0 completion

* OUTPUT LOADS
xload_q q 0 0 vdrive vdrive q_load sky130_fd_sc_hd__buf_2
cload_q q 0 20f
xload_ack ack 0 0 vdrive vdrive ack_load sky130_fd_sc_hd__buf_2
cload_ack ack 0 20f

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
cwire_d d0_in 0 5f
cwire_done done 0 2.8f
cwire_pdb pdb 0 22.4f

* OTHER COLUMNS
* Wire and the gates of the 15 absent columns, from their device areas at about 8.4 fF per um2 of gate
* and 0.25 fF per um of edge. SAE takes a tail and two output precharge gates a column, PCB a precharge
* stage and WE two write driver enables. The 15 other amplifiers' DONE inputs are the data column's own.
cload_sae sae 0 {22.4f+15*sae_gate}
cload_pcb pcb 0 88f
cload_we we 0 127f

* ARRAY STATE
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

* RUN
* The largest step is 100 ns, so each hold takes about 500 steps. Every edge of the PWL sources is a
* breakpoint, and the step shrinks again wherever the circuit moves.
.save v(req) v(ack) v(q) v(sae) v(wl0) v(bl) v(blb) v(bld) v(blbd0) v(xcell0.q)
.save i(vcore) i(vsense) i(varray) i(vio)
.csparam half = {vdd/2}
.csparam tenth = {vdd/10}
.csparam read_start = {t_read}
.csparam read_end = {t_read+t_hold}
.csparam write_start = {t_write}
.csparam write_end = {t_write+t_hold}
.csparam write_mean_start = {t_write+t_hold-10u}
.csparam stop = {t_stop}
.csparam idle_mean_start = {t_stop-10u}
.control
set num_threads=1
set filetype=binary
tran 100n $&stop 0 100n
* Figures are printed only when their edges fall inside their window, so a hang prints nothing.
let last = length(time) - 1

* HELD READ
* An edge is counted where a 0/1 vector steps from 0 to 1 between two saved points.
let read_window = (time ge read_start) * (time le read_end)
let ack_read_seen = vecmax(read_window * v(ack)) gt half
let req_read_fall_seen = vecmax((time gt read_end) * (time lt write_start) * (v(req) lt half)) gt 0
let wl_seen = vecmax(read_window * v(wl0)) gt half
let sae_seen = vecmax(read_window * v(sae)) gt half
if ack_read_seen * req_read_fall_seen
  meas tran ack_read_rise when v(ack)=$&half rise=1 from=$&read_start to=$&read_end > /dev/null
  meas tran req_read_fall when v(req)=$&half fall=1 from=$&read_start to=$&write_start > /dev/null
  let q_window = (time ge ack_read_rise) * (time le req_read_fall)
* Row 0 holds 0, so Q is valid within a tenth of the supply from ground.
  let q_bad = q_window * (v(q) gt tenth)
  let q_bad_before = q_bad[0,last-1]
  let q_bad_after = q_bad[1,last]
  let hold_q_errors = q_bad[0] + mean(q_bad_after * (1 - q_bad_before)) * last
  print hold_q_errors
else
  echo held read: no ACK, or REQ did not fall
end
if wl_seen * req_read_fall_seen
  meas tran req_read_fall_wl when v(req)=$&half fall=1 from=$&read_start to=$&write_start > /dev/null
  let wl_high = (time ge read_start) * (time le req_read_fall_wl) * (v(wl0) gt half)
  let wl_before = wl_high[0,last-1]
  let wl_after = wl_high[1,last]
  let hold_word_line_rises = mean(wl_after * (1 - wl_before)) * last - 1
  print hold_word_line_rises
else
  echo held read: word line 0 did not rise, or REQ did not fall
end
if sae_seen * req_read_fall_seen
  meas tran req_read_fall_sae when v(req)=$&half fall=1 from=$&read_start to=$&write_start > /dev/null
  meas tran sae_read_rise when v(sae)=$&half rise=1 from=$&read_start to=$&read_end > /dev/null
  let sae_low = (time ge sae_read_rise) * (time le req_read_fall_sae) * (v(sae) lt half)
  let sae_before = sae_low[0,last-1]
  let sae_after = sae_low[1,last]
  let hold_sae_drops = mean(sae_after * (1 - sae_before)) * last
  print hold_sae_drops
else
  echo held read: SAE did not rise, or REQ did not fall
end

* HELD WRITE
let write_window = (time ge write_start) * (time le write_end)
let ack_write_seen = vecmax(write_window * v(ack)) gt half
let flip_seen = vecmax(write_window * v(xcell0.q)) gt half
if ack_write_seen * flip_seen
  meas tran write_core avg i(vcore) from=$&write_mean_start to=$&write_end > /dev/null
  meas tran write_sense avg i(vsense) from=$&write_mean_start to=$&write_end > /dev/null
  meas tran write_array avg i(varray) from=$&write_mean_start to=$&write_end > /dev/null
  meas tran write_io avg i(vio) from=$&write_mean_start to=$&write_end > /dev/null
  let held_write_sense_current_ua = -1e6 * write_sense
  let held_write_current_ua = -1e6 * (write_core + write_sense + write_array + write_io)
  print held_write_sense_current_ua
  print held_write_current_ua
* The bitline that no write driver pulls floats through the hold.
  meas tran write_bl_least min v(bl) from=$&write_start to=$&write_end > /dev/null
  meas tran write_blbd_least min v(blbd0) from=$&write_start to=$&write_end > /dev/null
  let held_write_undriven_bl_v = write_bl_least
  let held_write_undriven_blbd_v = write_blbd_least
  print held_write_undriven_bl_v
  print held_write_undriven_blbd_v
else
  echo held write: no ACK, or row 0 did not flip
end

* IDLE
* Judged only after a write that returned to zero, with ACK low again.
let ack_idle = vecmax((time ge idle_mean_start) * v(ack)) lt half
if ack_write_seen * ack_idle
  meas tran idle_core avg i(vcore) from=$&idle_mean_start to=$&stop > /dev/null
  meas tran idle_sense avg i(vsense) from=$&idle_mean_start to=$&stop > /dev/null
  meas tran idle_array avg i(varray) from=$&idle_mean_start to=$&stop > /dev/null
  meas tran idle_io avg i(vio) from=$&idle_mean_start to=$&stop > /dev/null
  let idle_sense_current_ua = -1e6 * idle_sense
  let idle_current_ua = -1e6 * (idle_core + idle_sense + idle_array + idle_io)
  print idle_sense_current_ua
  print idle_current_ua
else
  echo idle: the write did not return to zero
end
.endc

.end
