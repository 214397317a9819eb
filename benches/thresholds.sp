Seltide dummy column thresholds
* COLUMN
* Read enabled, word lines low, precharge and write off, reset held so every cell rests at QB = 0.
* BLBD and the write-done line are forced from the bench.
Xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD BLBD_FORCED VDD VDD VSS VDD SAE ISOB OFF DET DONE_FORCED VDD VDD VSS dummy_column
Vbitline BLBD_FORCED 0 {vdd}
Vdone DONE_FORCED 0 {vdd}
* SUPPLY
Vsupply VDD 0 {vdd}
Vground VSS 0 0
* SOLVER
* Under the sign-off's settings Newton fails at most sweep points of this column, and gmin stepping
* once returned a false point that read as a trigger 0.3 V low. Source stepping solves every point
* but slowly, so each threshold is found by a coarse sweep and then a fine one around its crossing,
* and a sweep that crosses half supply other than once voids the figure.
.option gminsteps=0
* Both trigger states are stable with BLBD high and RDEN high, so each sweep starts from the cleared one.
.nodeset v(xcolumn.trigger)=0
.control
set num_threads=1
op
let vmax = v(vdd)
set vmax = $&vmax
let half = v(vdd) / 2
set half = $&half
* READ TRIGGER
* TRIGGER is a latch that sets as BLBD falls, so BLBD is swept down from a cleared trigger.
dc vbitline $vmax 0 -20m
let above = v(xcolumn.trigger) gt $half
let count = length(above)
let flips = abs(above[1,count-1] - above[0,count-2])
let crossings = mean(flips) * length(flips)
if crossings = 1
  meas dc trigger_near when v(xcolumn.trigger)=$half rise=1
  let low = trigger_near - 30m
  let high = trigger_near + 30m
  set low = $&low
  set high = $&high
  dc vbitline $high $low -0.5m
  let above = v(xcolumn.trigger) gt $half
  let count = length(above)
  let flips = abs(above[1,count-1] - above[0,count-2])
  let crossings = mean(flips) * length(flips)
  if crossings = 1
    meas dc trigger_threshold_v when v(xcolumn.trigger)=$half rise=1
  else
    echo no trigger threshold, the fine sweep crossed half supply $&crossings times
  end
else
  echo no trigger threshold, the coarse sweep crossed half supply $&crossings times
end
* WRITE-DONE SENSE
* DET falls as the write-done line rises, with BLBD high.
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
