Seltide read path bench, bitline split of one data column at sense enable, reading row 0 holding 0 and 1

* DESIGN
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Vsense vdds 0 {vdd}
Varray vdda 0 {vdd}
Vdrive vdrive 0 {vdd}

* TIMING
* Row 0 is the row farthest from the sense amplifiers, which sit at the bottom of the bitlines.
* Each read runs from reset to 4.5 ns after REQ. SAE comes 2 ns after REQ at ss_cold, so a read
* twice as slow still shows its split.
.param edge = 50p
.param t_ready = 1n
.param t_setup = 0.5n
.param t_read = 2n
.param t_stop = 6.5n
* STORED is the bit in row 0. The control section reads with 0 first, then with 1.
.param stored = 0

* LOADS
* SAE gate load of one amplifier, its tail and two output precharge devices.
.param sae_gate = 3f
* Access gates of one absent data cell on a word line.
.param access_gates = 3f
* Bitline wire of the 16 rows, as in the array netlist.
.param bitline_wire = 11f

* DRIVERS
* PD high, then low for ready. RW high. SELECT is active low, as a predecoder line.
Vpd_source pd_ramp 0 PWL(0 {vdd} {t_ready} {vdd} {t_ready+edge} 0)
Vrw_source rw_ramp 0 {vdd}
Vreq_source req_ramp 0 PWL(0 0 {t_read} 0 {t_read+edge} {vdd})
Vselect_source select_ramp 0 PWL(0 {vdd} {t_read-t_setup} {vdd} {t_read-t_setup+edge} 0)
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_rw rw_ramp 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_select select_ramp 0 0 vdrive vdrive select sky130_fd_sc_hd__buf_2
* No completion tree, so RDONE stays low.
xhold_rdone vdd 0 0 vdd vdd rdone sky130_fd_sc_hd__inv_1
* PDB for the Q driver's clamp, as the io's power-down buffer gives it.
xpower_down pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_1

* SEQUENCER
xsequencer req rw pd rdone det bld restored pcb rst wlen we rdenb wdone ackb vdd 0 sequencer

* ROW DECODER
* Row 0 is selected by the low lines L0 and H0, and OFF ends it.
xrows select vdd vdd vdd select vdd vdd vdd off wdone pd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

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
xcolumn pcb we sae pdb 0 bl blb done q vdd vdds vdd 0 column

* DUMMY COLUMN
xdummy wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bld blbd0 blbd1 blbd2 blbd3 pcb rst we rdenb wlen sae off det write_done restored vdd vdda 0 dummy_column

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
* DONE sees one C-element input, about 4 fF of gates, and its wire. Q sees the pin's load.
cload_done done 0 6.8f
xload_q q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_2
cload_q q 0 20f

* OTHER COLUMNS
* Wire and the gates of the 15 absent columns, from their device areas at about 8.4 fF per um2 of gate
* and 0.25 fF per um of edge. SAE takes a tail and two output precharge gates a column, PCB a precharge
* stage and WE two write driver enables. OFF has no column load.
cload_sae sae 0 {22.4f+15*sae_gate}
cload_pcb pcb 0 88f
cload_we we 0 127f

* ARRAY STATE
* Every other row holds the opposite bit, so the unselected cells leak onto the bitline that stays high.
.ic v(xcell0.q)={stored*vdd} v(xcell0.qb)={(1-stored)*vdd}
.ic v(xcell1.q)={(1-stored)*vdd} v(xcell1.qb)={stored*vdd} v(xcell2.q)={(1-stored)*vdd} v(xcell2.qb)={stored*vdd}
.ic v(xcell3.q)={(1-stored)*vdd} v(xcell3.qb)={stored*vdd} v(xcell4.q)={(1-stored)*vdd} v(xcell4.qb)={stored*vdd}
.ic v(xcell5.q)={(1-stored)*vdd} v(xcell5.qb)={stored*vdd} v(xcell6.q)={(1-stored)*vdd} v(xcell6.qb)={stored*vdd}
.ic v(xcell7.q)={(1-stored)*vdd} v(xcell7.qb)={stored*vdd} v(xcell8.q)={(1-stored)*vdd} v(xcell8.qb)={stored*vdd}
.ic v(xcell9.q)={(1-stored)*vdd} v(xcell9.qb)={stored*vdd} v(xcell10.q)={(1-stored)*vdd} v(xcell10.qb)={stored*vdd}
.ic v(xcell11.q)={(1-stored)*vdd} v(xcell11.qb)={stored*vdd} v(xcell12.q)={(1-stored)*vdd} v(xcell12.qb)={stored*vdd}
.ic v(xcell13.q)={(1-stored)*vdd} v(xcell13.qb)={stored*vdd} v(xcell14.q)={(1-stored)*vdd} v(xcell14.qb)={stored*vdd}
.ic v(xcell15.q)={(1-stored)*vdd} v(xcell15.qb)={stored*vdd}

* RUN
* The split is taken on the side that the data pulls down, so a split of the wrong sign reads negative.
* A read whose SAE never rises prints nothing, and neither does split_mv.
.save v(sae) v(bl) v(blb) v(wl0) v(req)
.csparam half = {vdd/2}
.csparam read_start = {t_read}
.csparam stop = {t_stop}
.control
set num_threads=1
* Shell variables carry the first read into the plot of the second.
set zero_seen = 0
set one_seen = 0
tran 2p $&stop 0 10p
let sae_seen = vecmax((time ge read_start) * v(sae)) gt half
if sae_seen
  meas tran zero_bl find v(bl) when v(sae)=$&half rise=1 from=$&read_start > /dev/null
  meas tran zero_blb find v(blb) when v(sae)=$&half rise=1 from=$&read_start > /dev/null
  let split_zero_mv = 1000 * (zero_blb - zero_bl)
  print split_zero_mv
  set zero_seen = 1
  set zero_split = $&split_zero_mv
else
  echo read of 0: SAE did not rise
end
alterparam stored = 1
reset
tran 2p $&stop 0 10p
let sae_seen = vecmax((time ge read_start) * v(sae)) gt half
if sae_seen
  meas tran one_bl find v(bl) when v(sae)=$&half rise=1 from=$&read_start > /dev/null
  meas tran one_blb find v(blb) when v(sae)=$&half rise=1 from=$&read_start > /dev/null
  let split_one_mv = 1000 * (one_bl - one_blb)
  print split_one_mv
  set one_seen = 1
  set one_split = $&split_one_mv
else
  echo read of 1: SAE did not rise
end
if $zero_seen = 1
  if $one_seen = 1
    let split_mv = $zero_split
    let one_lower = $one_split lt $zero_split
    if one_lower
      let split_mv = $one_split
    end
    print split_mv
  end
end
.endc

.end
