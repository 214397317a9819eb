Seltide model bitlines, read current and capacitance of a data bitline and the dummy bitline's first segment

* DESIGN
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vcore vdd 0 {vdd}
Vsense vdds 0 {vdd}
Varray vdda 0 {vdd}
Vdrive vdrive 0 {vdd}

* STEPS
* Word lines low, each bitline is swept from VDD to VDD less SWING and back, and the charge gives its
* capacitance over that range. Then row 0 steps up through eight word-line levels with the bitlines
* at VDD, and the bitlines step down through five levels with the word line at VDD. The current at
* the end of each level is the cell's read current there.
.param swing = 0.6
* Bitline wire of the 16 rows, as in the array netlist.
.param bitline_wire = 11f
.param edge = 50p
.param t_reset = 0.5n
.param t_stop = 7.5n
Vbitline bl 0 PWL(0 {vdd} 1n {vdd} 1.5n {vdd-swing} 2n {vdd-swing} 2.5n {vdd}
+ 5.5n {vdd} 5.6n {0.75*vdd} 6n {0.75*vdd} 6.1n {0.5*vdd} 6.5n {0.5*vdd} 6.6n {0.25*vdd}
+ 7n {0.25*vdd} 7.1n {0.1*vdd})
Vbitline_bar blb 0 {vdd}
Vdummy blbd0 0 PWL(0 {vdd} 1n {vdd} 1.5n {vdd-swing} 2n {vdd-swing} 2.5n {vdd}
+ 5.5n {vdd} 5.6n {0.75*vdd} 6n {0.75*vdd} 6.1n {0.5*vdd} 6.5n {0.5*vdd} 6.6n {0.25*vdd}
+ 7n {0.25*vdd} 7.1n {0.1*vdd})
Vdummy_left bld 0 {vdd}
* The word line is forced, as an instrument, to hold levels between the rails.
Vword wl0 0 PWL(0 0 3n 0 3.05n {0.3*vdd} 3.3n {0.3*vdd} 3.35n {0.4*vdd} 3.6n {0.4*vdd} 3.65n {0.5*vdd}
+ 3.9n {0.5*vdd} 3.95n {0.6*vdd} 4.2n {0.6*vdd} 4.25n {0.7*vdd} 4.5n {0.7*vdd} 4.55n {0.8*vdd}
+ 4.8n {0.8*vdd} 4.85n {0.9*vdd} 5.1n {0.9*vdd} 5.15n {vdd})

* DRIVERS
* The dummy reset is released before row 0 opens, as in a read.
Vreset_source reset_ramp 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0)
xdrive_reset reset_ramp 0 0 vdrive vdrive rst sky130_fd_sc_hd__buf_2

* DATA BITLINE
* Sixteen cells, precharge, write driver and the sense amplifier's inputs, as in the macro. Rows 1 to 15
* stay shut.
xcell0 wl0 bl blb vdda 0 bitcell
xcell1 0 bl blb vdda 0 bitcell
xcell2 0 bl blb vdda 0 bitcell
xcell3 0 bl blb vdda 0 bitcell
xcell4 0 bl blb vdda 0 bitcell
xcell5 0 bl blb vdda 0 bitcell
xcell6 0 bl blb vdda 0 bitcell
xcell7 0 bl blb vdda 0 bitcell
xcell8 0 bl blb vdda 0 bitcell
xcell9 0 bl blb vdda 0 bitcell
xcell10 0 bl blb vdda 0 bitcell
xcell11 0 bl blb vdda 0 bitcell
xcell12 0 bl blb vdda 0 bitcell
xcell13 0 bl blb vdda 0 bitcell
xcell14 0 bl blb vdda 0 bitcell
xcell15 0 bl blb vdda 0 bitcell
xcolumn vdd 0 0 vdd 0 bl blb done q vdd vdds vdd 0 column
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}

* DUMMY BITLINE
* Precharge off and the trigger held clear.
xdummy wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bld blbd0 vdd vdd vdd vdd rst 0 vdd 0 sae off det write_done restored vdd vdda 0 dummy_column

* ARRAY STATE
* Row 0 holds 0 and pulls BL down, the other rows hold 1.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(bl) v(blbd0) v(wl0) i(vbitline) i(vdummy)
.csparam stop = {t_stop}
.control
set num_threads=1
set filetype=binary
tran 2p $&stop 0 10p
write bitline.raw
quit
.endc

.end
