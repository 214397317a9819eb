Seltide bitcell read static noise margin
* CELL
Xcell WL BL BLB VDD VSS bitcell
* READ CONDITION
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vword WL 0 {vdd}
Vbit BL 0 {vdd}
Vbit_bar BLB 0 {vdd}
* LOOP BREAKING
* Both halves of the butterfly come from this one instance, so its mismatch draw.
* The sweep is the diagonal offset QB - Q of the 45 degree method. One node at a
* time is held on that line through a 1 milliohm path, the other path is open at 1 teraohm.
* Along a line QB - Q = offset, the square between the two curves has side |Q1 - Q2|.
Voffset OFFSET 0 0
Eforce_q FORCE_Q 0 xcell.qb OFFSET 1
Eforce_qb FORCE_QB OFFSET xcell.q 0 1
Rpath_q FORCE_Q xcell.q 1e12
Rpath_qb FORCE_QB xcell.qb 1e12
.control
op
let vmax = v(vdd)
let vmin = -v(vdd)
set vmax = $&vmax
set vmin = $&vmin
* RIGHT INVERTER, Q FORCED
alter rpath_q = 1e-3
alter rpath_qb = 1e12
dc voffset $vmin $vmax 1e-3
let q_right = v(xcell.q)
* LEFT INVERTER, QB FORCED
alter rpath_q = 1e12
alter rpath_qb = 1e-3
dc voffset $vmin $vmax 1e-3
* LOBES
* A bistable cell crosses an odd number of times. The two outer eyes hold the
* stored states; any inner crossings lie close together near the trip point.
let gap = dc1.q_right - v(xcell.q)
let side = abs(gap)
let count = length(gap)
let above = gap gt 0
let flips = abs(above[1,count-1] - above[0,count-2])
let crossings = mean(flips) * length(flips)
let before_last = crossings - 1
set before_last = $&before_last
let snm_mv = 0
if crossings >= 3
  meas dc cross_first when gap=0 cross=1
  meas dc cross_second when gap=0 cross=2
  meas dc cross_before_last when gap=0 cross=$before_last
  meas dc cross_last when gap=0 cross=LAST
  meas dc lobe_low max side from=cross_first to=cross_second
  meas dc lobe_high max side from=cross_before_last to=cross_last
  let snm_mv = 1000 * lobe_low
  if lobe_high < lobe_low
    let snm_mv = 1000 * lobe_high
  end
end
print crossings
print snm_mv
quit
.endc
.end
