Seltide dummy write bench, write completion of the dummy column and sequencer at row 15

* DESIGN
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Vperiphery vddp 0 {vdd}
Varray vdda 0 {vdd}
Vdrive vdrive 0 {vdd}

* TIMING
* The first write opens row 15, the second keeps it shut. REQ is held 10 ns, well past WDONE,
* so a write that never completes shows as no WDONE in its window.
.param edge = 50p
.param t_ready = 2n
.param t_first = 4n
.param t_second = 20n
.param t_hold = 10n
.param t_setup = 0.5n
.param t_stop = 36n

* DRIVERS
* PD high, then low for ready. RW falls for both writes. SELECT opens row 15 in the first write alone.
Vpd_source pd_ramp 0 PWL(0 {vdd} {t_ready} {vdd} {t_ready+edge} 0)
Vrw_source rw_ramp 0 PWL(0 {vdd} {t_first-t_setup} {vdd} {t_first-t_setup+edge} 0)
Vreq_source req_ramp 0 PWL(0 0 {t_first} 0 {t_first+edge} {vdd} {t_first+t_hold} {vdd} {t_first+t_hold+edge} 0
+ {t_second} 0 {t_second+edge} {vdd} {t_second+t_hold} {vdd} {t_second+t_hold+edge} 0)
Vselect_source select_ramp 0 PWL(0 0 {t_first-t_setup} 0 {t_first-t_setup+edge} {vdd}
+ {t_first+t_hold+t_setup} {vdd} {t_first+t_hold+t_setup+edge} 0)
xdrive_pd pd_ramp 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_rw rw_ramp 0 0 vdrive vdrive rw sky130_fd_sc_hd__buf_2
xdrive_req req_ramp 0 0 vdrive vdrive req sky130_fd_sc_hd__buf_2
xdrive_select select_ramp 0 0 vdrive vdrive select sky130_fd_sc_hd__buf_2
* No column completes in a write, so RDONE stays low.
xhold_rdone vdd 0 0 vdd vdd rdone sky130_fd_sc_hd__inv_1

* SEQUENCER
xsequencer req rw pd rdone det bld restored pcb rst wlen we rdenb wdone ackb vdd 0 sequencer

* ROW 15 DRIVER
* The row decoder's last stages for row 15: the gate of select and WDONEB, the driver from the shared supply
* under the header, and the pull-down on OFF.
xdone_invert_p wdoneb wdone vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xdone_invert_n wdoneb wdone 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xheader word_supply off vddp vddp sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54
xgate_p_select wlb select vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xgate_p_done wlb wdoneb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xgate_n_done wlb wdoneb gate_stack 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xgate_n_select gate_stack select 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xdrive_p wl15 wlb word_supply vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xdrive_n wl15 wlb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xoff wl15 off 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* DUMMY COLUMN
* Rows 0 to 14 are tied low, where their drivers would hold them.
xdummy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ bld blbd0 blbd1 blbd2 blbd3 pcb rst we rdenb wlen sae off det done restored vddp vdda 0 dummy_column

* LOADS
* Word line wire across the array and the access gates of the sixteen data cells, about 3 fF a cell, and
* the column loads of the sixteen data columns, and OFF with its wire and the other 15 word-line pull-downs.
* The dummy bitlines carry their own wire in the drawn column.
cwire_wl15 wl15 0 70f
cload_sae sae 0 70f
cload_off off 0 100f
cload_we we 0 100f
cload_pcb pcb 0 65f

* RUN
.save v(req) v(rw) v(pd) v(select) v(wdone) v(det) v(done) v(we) v(wlen) v(pcb) v(rst) v(sae)
.save v(bld) v(blbd3) v(wl15) v(ackb) v(xdummy.xcell15.q) v(xdummy.xcell15.qb)
.save v(off) v(xsequencer.ready) v(blbd0) v(blbd1) v(blbd2)
.csparam half = {vdd/2}
.csparam first_start = {t_first}
.csparam first_end = {t_first+t_hold}
.csparam second_start = {t_second}
.csparam stop = {t_stop}
.control
set num_threads=1
set filetype=binary
tran 2p $&stop 0 5p
write dummy_write.raw
* FIRST WRITE
* Each figure is printed only when its edges fall inside the write, so a hang prints nothing.
* The edge times are kept out of the printed figures.
let window = (time ge first_start) * (time le first_end)
let wdone_seen = vecmax(window * v(wdone)) gt half
let flip_seen = vecmin(v(xdummy.xcell15.q) + 2 * half * (1 - window)) lt half
if wdone_seen
  meas tran req_rise when v(req)=$&half rise=1 from=$&first_start to=$&first_end > /dev/null
  meas tran wdone_rise when v(wdone)=$&half rise=1 from=$&first_start to=$&first_end > /dev/null
  meas tran blbd_at_wdone find v(blbd3) when v(wdone)=$&half rise=1 from=$&first_start to=$&first_end > /dev/null
  let write_detect_ns = 1e9 * (wdone_rise - req_rise)
  let blbd_at_wdone_v = blbd_at_wdone
  print write_detect_ns
  print blbd_at_wdone_v
  if flip_seen
    meas tran flip_fall when v(xdummy.xcell15.q)=$&half fall=1 from=$&first_start to=$&first_end > /dev/null
    let flip_to_wdone_ns = 1e9 * (wdone_rise - flip_fall)
    print flip_to_wdone_ns
  else
    echo first write: the dummy cell of row 15 did not flip
  end
else
  echo first write: no WDONE before REQ fell
end
* SECOND WRITE
* Row 15 stays shut, so no dummy cell flips and the write-done line must stay high.
meas tran wdone_peak max v(wdone) from=$&second_start to=$&stop > /dev/null
let false_wdone = wdone_peak gt half
print false_wdone
.endc

.end
