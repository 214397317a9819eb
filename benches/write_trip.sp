Seltide bitcell static write trip point
* CELL
Xcell WL BL BLB VDD VSS bitcell
* WRITE CONDITION
* The cell starts at Q = 1 and BL falls from VDD with BLB held high.
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vword WL 0 {vdd}
Vbit BL 0 {vdd}
Vbit_bar BLB 0 {vdd}
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.control
op
let vmax = v(vdd)
set vmax = $&vmax
dc vbit $vmax 0 -1e-3
* TRIP POINT
* The figure is left unprinted, which voids the run, when the sweep does not start from the stored 1.
* A cell that still holds at BL = 0 cannot be written, and reads as a trip point of 0 V.
let gap = v(xcell.q) - v(xcell.qb)
let count = length(gap)
let below = gap lt 0
let flips = abs(below[1,count-1] - below[0,count-2])
let crossings = mean(flips) * length(flips)
print crossings
if gap[0] > 0
  let trip_v = 0
  if crossings >= 1
    meas dc trip_found find v(bl) when gap=0 fall=1
    let trip_v = trip_found
  end
  print trip_v
else
  echo the sweep did not start from Q = 1
end
quit
.endc
.end
