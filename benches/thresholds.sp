Seltide dummy column thresholds
* COLUMN
* Read enabled, word lines low, precharge and write off, reset held so every cell rests at QB = 0.
* BLBD and the write-done line are forced from the bench.
Xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD BLBD_FORCED VDD VDD VSS VDD SAE DET DONE_FORCED VDD VDD VSS dummy_column
Vbitline BLBD_FORCED 0 {vdd}
Vdone DONE_FORCED 0 {vdd}
* SUPPLY
Vsupply VDD 0 {vdd}
Vground VSS 0 0
* SOLVER
* With gmin stepping on, ngspice falls back to it at most sweep points, which plain Newton solves,
* and in one trial it returned a false point that read as a trigger 0.3 V low.
.option gminsteps=0
.control
set num_threads=1
op
let vmax = v(vdd)
set vmax = $&vmax
let half = v(vdd) / 2
set half = $&half
* READ TRIGGER
* TRIGGER falls as BLBD rises, with the write-done line high.
dc vbitline 0 $vmax 1m
meas dc trigger_threshold_v when v(xcolumn.trigger)=$half fall=1
* WRITE-DONE SENSE
* DET falls as the write-done line rises, with BLBD high.
dc vdone 0 $vmax 1m
meas dc done_threshold_v when v(det)=$half fall=1
quit
.endc
.end
