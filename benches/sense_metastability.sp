Seltide sense amplifier metastability
* DESIGN
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* AMPLIFIER
Xamp SAE BL BLB PDB DONE Q VDD VDD VSS sense_amp
* SUPPLY
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vpower PDB 0 {vdd}
* BITLINES
* As in the offset bench, a precharged pair that drops 200 mV together and one side by the split.
Cbit BL VSS 22f
Cbit_bar BLB VSS 22f
Ccouple BL SPLIT_BL 1f
Ccouple_bar BLB SPLIT_BLB 1f
.param split_mv = 0
.param drop_mv = 200
.param couple = 25
Vsplit SPLIT_BL 0 PWL(0 0 0.6n 0 0.8n {-couple*(drop_mv+max(-split_mv,0))*1m})
Vsplit_bar SPLIT_BLB 0 PWL(0 0 0.6n 0 0.8n {-couple*(drop_mv+max(split_mv,0))*1m})
* PRECHARGE
Vprecharge PCB 0 PWL(0 0 0.4n 0 0.45n {vdd})
Xprecharge BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xprecharge_bar BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xequalise BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* SAE DRIVER
Vfire FIRE 0 PWL(0 0 1.0n 0 1.05n {vdd})
Xfire_p FIRE_B FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xfire_n FIRE_B FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xsae_p SAE FIRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xsae_n SAE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Cwire_sae SAE VSS 1.4f
* LOADS
Xload_done_p LOAD_DONE DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xload_done_n LOAD_DONE DONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Cwire_done DONE VSS 2.8f
Xload_q Q VSS VSS VDD VDD LOAD_Q sky130_fd_sc_hd__buf_2
Cwire_q Q VSS 20f
.control
* SPLITS
* For each split: the deepest sag of both rails at once, the time from SAE to DONE, both rails at DONE's
* crossing, and the least DONE after it.
foreach request 0 0.5 1 2
  alterparam split_mv = $request
  reset
  tran 2p 12n
  let half = v(vdd)[0] / 2
  let both = v(vdd) - (v(xamp.t) + v(xamp.f) + abs(v(xamp.t) - v(xamp.f))) / 2
  meas tran both_sag max both
  meas tran sae_at when v(sae)=half rise=1
  meas tran done_at when v(done)=half rise=1
  meas tran true_rail find v(xamp.t) when v(done)=half rise=1
  meas tran false_rail find v(xamp.f) when v(done)=half rise=1
  let start = done_at + 10p
  meas tran done_after min v(done) from=$&start to=12n
  let done_ns = (done_at - sae_at) * 1e9
  echo split $request mV
  print both_sag done_ns true_rail false_rail done_after
  destroy all
end
quit
.endc
.end
