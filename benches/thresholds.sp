Seltide dummy column thresholds
* COLUMN
* Word lines low, precharge and write off, reset held so every cell rests at QB = 0, WLEN high as in an access.
* The lowest segment of BLBD, RDENB and the write-done line are forced from the bench, and the other segments
* are held high as in a read of rows 0 to 3.
Xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD BLBD_FORCED VDD VDD VDD VDD VDD VSS RDENB_FORCED VDD SAE OFF DET DONE_FORCED RESTORED VDD VDD VSS dummy_column
* The trigger line is a latch, and with BLBD high and RDENB low both its states are stable. A DC sweep that
* falls back to source stepping may land in either, so the segment's trip point is read from a slow transient
* instead. RDENB clears the line first, then arms it, and the segment falls at about 1 V per us. The trip
* point is the segment's voltage when the trigger line falls.
Venable RDENB_FORCED 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Vbitline BLBD_FORCED 0 PWL(0 {vdd} 20n {vdd} 2020n 0)
Vdone DONE_FORCED 0 {vdd}
* SUPPLY
Vsupply VDD 0 {vdd}
Vground VSS 0 0
* SOLVER
* Under the sign-off's settings Newton fails at most DC points of this column, and gmin stepping
* once returned a false point that read as a trigger 0.3 V low. Source stepping solves every point
* but slowly, so the write-done threshold is found by a coarse sweep and then a fine one around its
* crossing, and a sweep that crosses half supply other than once voids the figure.
.option gminsteps=0
.control
set num_threads=1
op
let vmax = v(vdd)
set vmax = $&vmax
let half = v(vdd) / 2
set half = $&half
* SEGMENT TRIP POINT
* The trigger line must fall once, and after the segment has started to fall.
tran 1n 2040n 0 1n
let above = v(xcolumn.triggerb) gt $half
let count = length(above)
let flips = abs(above[1,count-1] - above[0,count-2])
let crossings = mean(flips) * length(flips)
if crossings = 1
  meas tran trigger_time when v(xcolumn.triggerb)=$half fall=1
  if trigger_time > 2e-8
    meas tran trigger_threshold_v find v(blbd_forced) when v(xcolumn.triggerb)=$half fall=1
  else
    echo no trip point, the trigger line fell before the segment fell
  end
else
  echo no trip point, the trigger line crossed half supply $&crossings times
end
* WRITE-DONE SENSE
* DET falls as the write-done line rises, with every segment high.
dc vdone 0 $vmax 20m
let above = v(det) gt $half
let count = length(above)
let flips = abs(above[1,count-1] - above[0,count-2])
let crossings = mean(flips) * length(flips)
if crossings = 1
  meas dc done_near when v(det)=$half fall=1
  let low = done_near - 30m
  let high = done_near + 30m
  set low = $&low
  set high = $&high
  dc vdone $low $high 0.5m
  let above = v(det) gt $half
  let count = length(above)
  let flips = abs(above[1,count-1] - above[0,count-2])
  let crossings = mean(flips) * length(flips)
  if crossings = 1
    meas dc done_threshold_v when v(det)=$half fall=1
  else
    echo no write-done threshold, the fine sweep crossed half supply $&crossings times
  end
else
  echo no write-done threshold, the coarse sweep crossed half supply $&crossings times
end
quit
.endc
.end
