Raw reader case, run by the reader test with ngspice -b reader_rc.cir

* LADDER
* two equal sections of 1 ns, a known step response
.subckt rcpair in out
r1 in mid 1k
c1 mid 0 1p
r2 mid out 1k
c2 out 0 1p
.ends

* SOURCES
Vsup sup 0 1.8
* 1 mA load, so i(vsup) reads -1 mA
rload sup 0 1.8k
Vreq req 0 pulse(0 1.8 1n 10p 10p 4n 10n)
xdut req out rcpair

.control
set num_threads=1
tran 50p 10n 0 50p
write reader_rc.raw
.endc
.end
