Seltide sense amplifier input offset
* DESIGN
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* AMPLIFIER
Xamp SAE BL BLB PDB DONE Q VDD VDD VSS sense_amp
* SUPPLY
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vpower PDB 0 {vdd}
* BITLINES
* Each side is 22 fF of wire and cells plus the 1 fF coupling capacitor, 23 fF and the amplifier's gate in all.
Cbit BL VSS 22f
Cbit_bar BLB VSS 22f
Ccouple BL SPLIT_BL 1f
Ccouple_bar BLB SPLIT_BLB 1f
* SPLIT
* After precharge, a step through the coupling capacitor lowers both bitlines by the read's common drop and one
* of them by the split as well. A bitline holds about 25 fF, so the step is 25 times the drop.
* The split is read back from the bitlines before SAE, so that ratio need not be exact.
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
* Last stage sized as this amplifier's share of the row of sixteen.
Vfire FIRE 0 PWL(0 0 1.0n 0 1.05n {vdd})
Xfire_p FIRE_B FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xfire_n FIRE_B FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xsae_p SAE FIRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xsae_n SAE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Cwire_sae SAE VSS 1.4f
* LOADS
* DONE drives one C-element input (1.2 um gates) and 2.8 fF of wire, Q a buf_2 input and 20 fF.
Xload_done_p LOAD_DONE DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xload_done_n LOAD_DONE DONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Cwire_done DONE VSS 2.8f
Xload_q Q VSS VSS VDD VDD LOAD_Q sky130_fd_sc_hd__buf_2
Cwire_q Q VSS 20f
.control
* BISECTION
* Steps 0 and 1 check that the ends of the range read 0 and 1.
set lo = -60
set hi = 60
set step = 0
set valid = 1
while $step < 14
  if $step = 0
    set request = $lo
  else
    if $step = 1
      set request = $hi
    else
      let middle = ($lo + $hi) / 2
      set request = $&middle
    end
  end
  alterparam split_mv = $request
  reset
  tran 2p 4n
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let launch = mean(time lt 0.95n) * length(time) - 1
  let measured = 1000 * (v(bl)[launch] - v(blb)[launch])
  let rail_one = (v(xamp.t)[last] lt half) * (v(xamp.f)[last] gt half)
  let rail_zero = (v(xamp.f)[last] lt half) * (v(xamp.t)[last] gt half)
* A latch still metastable at the end is read by the sign of its nodes.
  let read_one = rail_one
  if rail_one + rail_zero = 0
    let read_one = v(xamp.sab)[last] lt v(xamp.sa)[last]
  end
  if read_one = 1
    if $step = 0
      set valid = 0
    end
    set hi = $request
    set split_high = $&measured
  else
    if $step = 1
      set valid = 0
    end
    set lo = $request
    set split_low = $&measured
  end
  echo step $step request $request measured $&measured read_one $&read_one
  let next = $step + 1
  set step = $&next
  destroy all
end
* BOTH RAILS LOW
* Splits of 0 to 2 mV held for 9 ns after SAE, the deepest sag of both rails at once.
set sag = 0
foreach request 0 0.5 1 1.5 2
  alterparam split_mv = $request
  reset
  tran 5p 10n
  let both = v(vdd) - (v(xamp.t) + v(xamp.f) + abs(v(xamp.t) - v(xamp.f))) / 2
  let both_max = vecmax(both)
  if both_max > $sag
    set sag = $&both_max
  end
  let half = v(vdd)[0] / 2
  set half_supply = $&half
  echo split $request both rails sag $&both_max
  destroy all
end
* RESULT
let both_rails_sag_mv = 1000 * $sag
let both_rails_low = both_rails_sag_mv gt 1000 * $half_supply
print both_rails_sag_mv both_rails_low
if $valid = 1
  let offset_mv = ($split_low + $split_high) / 2
  print offset_mv
else
  echo no offset, the range did not bracket
end
quit
.endc
.end
