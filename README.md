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

Every figure below is from the schematic, with the kit's transistors, junction areas and estimated wire
loads, as `signoff run signoff/seltide.toml` in CI gave it on a fresh clone of this tree. The pattern,
startup and dummy_write benches run at each of the five locked corners, standby at ff_hot, read_snm with 50
mismatch samples at each corner and sense_offset with 50 samples at tt. No layout is drawn yet, so no
figure is extracted. The model is not built yet.

| Row | Limit | Worst | At | Met |
|---|---|---|---|---|
| Pattern bit errors, all corners | 0 | 0 | every corner | yes |
| Q distance from its rail at ACK | at most 10 % | 0.0024 % | ff_hot | yes |
| Read REQ to ACK | at most 5.0 ns | 2.98 ns | ss_cold | yes |
| Write REQ to ACK | at most 4.0 ns | 1.80 ns | ss_cold | yes |
| ACK after the last flip, least | at least 0 ns | 0.29 ns | ff_hot | yes |
| Bitline split at SAE, least | at least 120 mV | 1449 mV | fs_hot | yes |
| Read handshake energy | at most 5 pJ | 8.02 pJ | tt | no, pending |
| Sense offset sigma (50 samples) | at most 15 mV | 6.5 mV | tt | yes |
| Read SNM, mean less 3 sigma at 1.62 V (50 samples) | at least 100 mV | 297 mV | sf_cold | yes |
| Start-up faults | 0 | 0 | every corner | yes |
| Standby current, PD high (stretch) | at most 20 uA | 9.0 uA | ff_hot | yes |
| Model against transistors | at most 10 % | not built | | pending |

Per corner, from the pattern bench:

| Corner | Read ACK (ns) | Write ACK (ns) | Flip margin (ns) | Read energy (pJ) |
|---|---|---|---|---|
| tt | 1.98 | 1.20 | 0.39 | 8.02 |
| ss_cold | 2.98 | 1.80 | 0.60 | 6.21 |
| ff_hot | 1.56 | 0.96 | 0.29 | 10.62 |
| sf_cold | 2.68 | 1.52 | 0.46 | 6.08 |
| fs_hot | 2.46 | 1.58 | 0.50 | 6.97 |

At tt the worst read splits into 5.22 pJ from the core supply (periphery and bitline restore), 1.73 pJ from
the sense amplifiers, 1.08 pJ from io and under 0.001 pJ from the array. Every read bitline still swings
almost fully, which is where the energy row is lost.

The review's extra figures (WDONE pulses before the word line, SAE pulses in writes, ACK before SAE) are 0
at every corner, and WDONE follows the far dummy cell's flip by 0.21 ns at least (ff_hot, dummy_write).
Outside CI, the block benches also ran at the five corner crossings (doc/corners.md), where every row
holds. The sense offset was also run at the other four locked corners before the last change to the rail
gates, with a sigma of 5.5 to 6.9 mV.

## Run time

The pattern bench runs its checkerboard and inverse passes as two ngspice processes. At tt they took 655 s
and 761 s of CPU in CI, and at ss_cold, the slowest, 722 s and 1032 s. Each whole-macro ngspice process
holds about 2.5 GB, so CI runs three sign-off jobs at a time. The whole of `.ci/run` took 38 minutes of
wall time and 169 minutes of CPU on 8 cores, while another job held two of the cores.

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
