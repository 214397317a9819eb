# Seltide

Seltide is a 16-word by 16-bit self-timed static RAM macro for sky130, built for the packet buffer of a
low-power radio SoC. It has a four-phase REQ/ACK interface and no clock. Its access time is set by the
array itself: a dummy column of one 6T cell per row, with a reset device and a flip-sense device, is
accessed with the addressed row. On a read the dummy bitline sets a trigger latch, which fires sense enable
and turns the word line off, and ACK rises only when all 16 sense outputs are valid dual-rail pairs. On a
write the flip of the dummy cell pulls a precharged write-done line low, which ends the write. A column
reset restores every dummy cell in the return to zero. Every block is a hand-written transistor netlist on
the kit's 1.8 V devices, and the dummy column and the sense amplifier are also drawn.

## Block diagram

```
 REQ RW A[3:0] D[15:0] PD
  |   |    |      |     |
 io: input buffers      power_switch (VDDP, and VDDSP for the sense amplifiers)
  |   |    |      |
  |   |  predecoder x2 (while idle)
  v   v    v      |
 sequencer --WLEN--> row_decoder, WLOFFB -----> array 16 x 16 bitcells | dummy_column (16 x 8T), drawn
 (C-gates, READY)        ^                        BL/BLB x 16           | BLD BLBD DONE
  ^  PCB RST WE RDENB    |                              |               |
  |                      +--------- OFF ----------------|---- dummy precharge, write driver,
  |                       column x 16: precharge,  write_driver,        read trigger latch, SAE and
  |                       sense_amp (drawn), rails T/F                  ISOB drivers, write-done line
  |                            |          ^ SAE, ISOB                      |          |
  |                       completion: NAND per column,                    SAE        DET
  |                       two levels of 4-input C-elements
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
macro is ready. REQ may be held high after ACK for as long as the environment likes: the trigger latch keeps
sense enable and word-line-off set, and Q stays valid.

## Read path

- The word line opens the addressed cell and its dummy cell. The dummy bitline BLBD carries the precharge,
  a write driver, the trigger and the sequencer's restore sense, and no sense amplifier, so it falls with
  the data bitlines.
- The trigger is a latch of an lvt PMOS on BLBD against a long NMOS, set near 1.2 V at tt and held by its
  own output until RDENB rises. RDENB comes from the sequencer on the always-on supply, so the trigger
  clears even while VDDP sags in power-down. Its output drives SAE, ISOB (the amplifiers' isolation, also
  high through a write) and OFF, which ends the word line through WLOFFB without waiting for SAE.
- Each amplifier is a cross-coupled latch of 0.5 um2 NMOS pairs. Its rail thresholds are NOR gates of a
  latch node and a local SAEB, so both rails sit in the spacer while SAE is low, and each rail NAND also
  takes the other rail.
- The completion tree's root drives RDONE through two static stages from a keeper-held state node.

## Drawn core

`layout/core.py`, one gdstk script, draws the dummy column (16 dummy cells at a pitch of 2.75 um with the
dummy precharge, write driver, trigger, SAE, ISOB and OFF drivers and the write-done line) and the sense
amplifier (latch pairs mirrored about the centre line with dummy devices at the ends). `make layout` writes
the GDS into build/gds, and `make layout-png` draws doc/dummy_column.png and doc/sense_amp.png from it. Both
cells sign off in their own analog configurations (signoff/dummy_column.toml, signoff/sense_amp.toml), and
signoff/seltide.toml simulates them from their extracted layouts with no estimated wire load of their own.
doc/layout.md describes the floorplans. A planted layout fault (a latch device drawn 0.84 um wide) must
fail LVS.

## Results

Every figure below is from `.ci/run` on a fresh clone with an empty HOME (the run named "CI" here), made on
the commit before the last change to the sequencer's READY latch, which acts only at power-down release.
The dummy column and the sense amplifier are simulated from their extracted layouts (Magic, C only) in
every bench that holds them, and every other block from its schematic with the kit's transistors,
junction areas and estimated wire loads. The pattern, startup, hold and dummy_write benches run at each of
the five locked corners, standby at ff_hot, read_snm with 50 mismatch samples at each corner, sense_offset
with 50 samples at tt, read_path with 50 samples at tt and ss_cold, and dummy_write with 50 samples at
ss_cold. The model is not built yet.

| Row | Limit | Worst | At | Source | Met |
|---|---|---|---|---|---|
| Pattern bit errors, all corners | 0 | 0 | every corner | extracted core | yes |
| Q distance from its rail at ACK | at most 10 % | 0.0015 % | ff_hot | extracted core | yes |
| Read REQ to ACK | at most 5.0 ns | 4.18 ns | ss_cold | extracted core | yes |
| Write REQ to ACK | at most 4.0 ns | 1.99 ns | ss_cold | extracted core | yes |
| ACK after the last flip, least | at least 0 ns | 0.36 ns | ff_hot | extracted core | yes |
| Bitline split at SAE, least | at least 120 mV | 1497 mV | fs_hot | extracted core | yes |
| Read handshake energy, worst word (0x0000) | at most 5 pJ | 10.13 pJ | tt | extracted core | no, pending |
| Sense offset sigma (50 samples) | at most 15 mV | 10.3 mV | tt | extracted amplifier | yes |
| Read SNM, mean less 3 sigma at 1.62 V (50 samples) | at least 100 mV | 296.5 mV | sf_cold | schematic bitcell | yes |
| Start-up faults | 0 | 27 in CI, before the READY fix | tt | extracted core | see below |
| Standby current, PD high (stretch) | at most 20 uA | not read from CI | ff_hot | extracted core | 9.0 uA in the first cut |
| Model against transistors | at most 10 % | not built | | | pending |

Rows of our own, from doc/design_review.rst:

| Row | Limit | Worst | At | Met |
|---|---|---|---|---|
| RDONE beyond its rails | at most 50 mV | 35.6 mV | ss_cold | yes |
| Periphery supply droop | at most 5 % | 4.07 % | ff_hot | yes |
| Q leaves its rail, SAE falls or the word line reopens with REQ held 50 us after a read | 0 | 0 | tt, ss_cold, fs_hot, ff_hot (hold bench through `signoff sim`, schematic) | yes |
| Read-path split at SAE, mean less 3 sigma (50 samples) | at least 120 mV | 1653 mV | ss_cold (read_path through `signoff sim`, schematic) | yes |
| WDONE after the far dummy flip, 50 samples | at least 0 ns | 0.49 ns | ss_cold (dummy_write through `signoff sim`, schematic) | yes |
| WDONE pulses before the word line, SAE pulses in writes, ACK before SAE | 0 | 0 | every corner | yes |
| Extracted sense amplifier offset sigma (its own configuration) | at most 15 mV | 10.3 mV | tt | yes |
| WDONE after the far dummy flip (dummy column's own configuration) | at least 0 ns | 0.31 ns | ff_hot | yes |

Per corner, from the pattern bench in CI:

| Corner | Read ACK (ns) | Write ACK (ns) | Flip margin (ns) | Split at SAE (mV) | Read energy (pJ) | VDDP droop (%) | CPU of the four processes (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.67 | 1.31 | 0.48 | 1761 | 10.13 | 1.86 | 664, 598, 657, 596 |
| ss_cold | 4.18 | 1.99 | 0.78 | 1598 | 8.03 | 1.52 | 723, 650, 717, 652 |
| ff_hot | 2.07 | 1.03 | 0.36 | 1899 | 13.39 | 4.07 | 603, 550, 604, 544 |
| sf_cold | 3.74 | 1.73 | 0.68 | 1599 | 7.86 | 1.58 | 719, 638, 727, 646 |
| fs_hot | 3.31 | 1.70 | 0.61 | 1497 | 8.71 | 2.00 | 598, 527, 580, 526 |

At tt the worst read splits into 5.54 pJ from the core supply (periphery and bitline restore), 2.71 pJ from
the sense amplifiers and 1.88 pJ from io. Every read bitline still swings fully, which is where most of the
energy row is lost (doc/failures.md records three attempts and the analysis). The drawn amplifier adds the
rest: it is 24.3 um wide, not yet folded to a column's pitch, and its extracted wiring puts about 8 fF on
each of SAEB, SA, SAB, T and F and 6.5 fF on SAE in every column. On the schematic a slightly earlier
state of the same circuit read 0x0000 with 6.95 pJ and in 1.98 ns at tt (pattern bench through
`signoff sim`, with the first cut's data bitline wire estimate).

The CI run's startup bench found the macro acknowledging a read held through power-down release at once, at
tt with 27 wrong bits (doc/failures.md). READY now also waits for RDONE and WDONE to be low. The startup bench at tt then gave 0 errors (`signoff sim
signoff/seltide.toml startup --corner tt`, extracted core). In the same CI run ss_cold and sf_cold acknowledged
their first read early too (12 errors each), from the same cause. With that fix tt and sf_cold give 0 errors, but
ss_cold still acknowledges the write after the power-down pulse before 8 cells flip (`signoff sim
signoff/seltide.toml startup --corner ss_cold`, extracted core), so the startup row is missed at ss_cold.
Making ACK's release and READY also wait for the write-done line gave 20 errors and was taken back. With that fix sf_cold gave 0 errors, and
ss_cold still acknowledged the write after the power-down pulse early (8 errors), because the drawn
write-done line was not yet restored. ACK's release and READY now also wait for DET low
(doc/failures.md). That last change was made at the end of the session and its startup run at ss_cold had
not finished when this was written.
The standby, hold, read_path and dummy_write rows of that CI run had not finished when this was written;
their figures above come from the named `signoff sim` runs on the schematic.


## Corners and crossings

Outside CI we ran the whole-macro pattern and startup benches with the extracted core at four crossings
(ss at 125 C and 1.62 V, ff at -40 C and 1.98 V, fs at -40 C and 1.62 V, ff at 125 C and 1.62 V), and the
read SNM, sense offset and trigger threshold benches at all five crossings. Every row holds there. The
closest are the periphery supply droop at ff, -40 C, 1.98 V (4.60 % against 5 %) and the largest offset
sigma, 10.6 mV at ss, 125 C. Corner crossings gives the tables and says how each run was made.

## Run time

The pattern bench runs each pass as two processes of eight rows, four a corner. Each process takes 9 to
12 minutes of CPU and 2.7 GB (CI, listed per corner above), and starts from the array's initial state
without an operating point. `.ci/run` runs two sign-off jobs at a time in the models configuration to stay
within 24 GB, with the two drawn cells' own configurations beside it. The CI run above had taken 60 minutes
of wall time when the pattern, read SNM, sense offset and start-up benches were done, while two crossing
runs shared the machine, so a whole run takes well over the 30 minutes aimed at. The pattern bench's 20
processes and the five start-up runs (about 11 minutes of CPU each) dominate.

## Use

```
make            # builds the masters and the drawn core, runs the pattern bench at tt and prints its table
make test       # runs the tests and the whole sign-off of every configuration
make corners    # block benches and the pattern bench at the corner crossings (doc/corners.md)
make layout-png # redraws the pictures of the drawn core
```

The tests alone run with `python3 -m pytest -q tests`. Continuous integration runs `.ci/run`, which
installs what it uses where it is missing, builds from source, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs the tests.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), together with
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout (which signoff calls), Python 3
with NumPy, pytest and gdstk, the klayout Python module for the pictures, and the sky130A kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Rows that are not met yet,
and parts of the specification that are not built yet, are listed in `signoff/pending` with their reason and
best figure.

Seltide has no synthesized logic: the sequencer and the completion tree are transistor circuits, so there
is no OpenROAD flow.

## Files

| Path | Content |
|---|---|
| cells/ | one block a file: the leaf cells, and array, column and seltide above them |
| layout/ | the gdstk script of the drawn core and the picture script |
| benches/ | ngspice decks, the SystemVerilog handshake masters and the measurement scripts |
| signoff/ | the configurations, the locked limits and the pending list |
| scripts/ | the array generator, the delay-table, crossings and split statistics scripts |
| doc/ | design review, design failures, layout, delay tables and corner crossings |
| tests/ | tests of the measurement scripts with their inputs in tests/cases/, and the planted faults |
