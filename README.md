# Seltide

Seltide is a 16-word by 16-bit self-timed static RAM macro for sky130, built for the packet buffer of a
low-power radio SoC. It has a four-phase REQ/ACK interface and no clock. Its access time is set by the
array itself: a dummy column of one 6T cell per row, with a reset device and a flip-sense device, is
accessed with the addressed row. On a read the dummy bitline fires sense enable, and ACK rises only when all
16 sense outputs are valid dual-rail pairs. On a write the flip of the dummy cell pulls a precharged
write-done line low, which ends the write. A column reset restores every dummy cell in the return to zero.
Every block is a hand-written transistor netlist on the kit's 1.8 V devices.

## Block diagram

```
 REQ RW A[3:0] D[15:0] PD
  |   |    |      |     |
 io: input buffers      power_switch (VDDP, and VDDSP for the sense amplifiers)
  |   |    |      |
  |   |  predecoder x2 (while idle)
  v   v    v      |
 sequencer --WLEN--> row_decoder, WLOFFB -----> array 16 x 16 bitcells | dummy_column (16 x 8T)
 (C-gates, READY)                                 BL/BLB x 16           | BLD BLBD DONE
  ^  PCB RST WE RDEN                                    |               |
  |                       column x 16: precharge,  write_driver,   dummy precharge, write driver,
  |                       sense_amp, rails T/F                      amplifier load, read trigger,
  |                            |                                    write-done line and its sense
  |                       completion: NAND per column,                 |          |
  |                       two levels of 4-input C-elements            SAE        DET
  +<------------------------- RDONE                 WDONE = WE and DET
  |
 io: ACK and Q[15:0] drivers, clamped low in power-down
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| REQ | in | Four-phase request. Rising starts an access, falling starts the return to zero |
| RW | in | 1 read, 0 write |
| A[3:0] | in | Row address |
| D[15:0] | in | Write data |
| PD | in | Power-down. Gates the periphery supply, clamps word lines, ACK and Q low, resets the sequencer |
| Q[15:0] | out | Read data, valid from ACK rising until the return to zero, high otherwise |
| ACK | out | Four-phase acknowledge |
| VDD, VDDA, VDDS, VDDIO, VSS | supply | 1.62 to 1.98 V. VDDA (array), VDDS (sense amplifiers) and VDDIO (io) are tied to VDD in use and kept apart in the netlist so the benches can split the energy |

RW, A and D are bundled data. They must be stable from 0.5 ns before REQ rises until ACK falls. An access
requested while PD is high, or before the dummy bitlines are restored after PD falls, waits until the
macro is ready.

## Results

RESULTS_TABLE

## Use

Set up and run:

```
make            # builds the handshake masters and runs the pattern bench at tt, then prints its table
make test       # runs the tests and the whole sign-off
```

The tests alone run with `python3 -m pytest -q tests`. Continuous integration runs `.ci/run`, which
builds from source, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and runs the tests.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), together with
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Rows that are
not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending` with
their reason and best figure.

## Files

| Path | Content |
|---|---|
| cells/ | one block a file: the leaf cells, and array, column and seltide above them |
| benches/ | ngspice decks, the SystemVerilog handshake masters and the measurement scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| scripts/ | the array generator and the delay-table script |
| doc/ | design review, design failures, delay tables and corner crossings |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
