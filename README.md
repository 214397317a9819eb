# Seltide

Seltide is a 16-word by 16-bit self-timed static RAM macro for sky130, built for the packet buffer of a
low-power radio SoC. It has a four-phase REQ/ACK interface and no clock. Its access time is set by the
array itself: a dummy column of one 6T cell per row, with a reset device and a flip-sense device, is
accessed with the addressed row. On a read the dummy cell discharges its four-row segment of the dummy
bitline, a detector beside the segment pulls a shared trigger line, and the trigger fires sense enable and
turns the word line off. ACK rises only when all 16 sense outputs are valid dual-rail pairs. On a write the
flip of the dummy cell pulls a precharged write-done line low, which ends the write. A column reset restores
every dummy cell in the return to zero. Every block is a hand-written transistor netlist on the kit's 1.8 V
devices, and the dummy column and the sense amplifier are also drawn.

## Block diagram

```
 REQ RW A[3:0] D[15:0] PD
  |   |    |      |     |
 io: input buffers      power_switch (VDDP, and VDDSP for the sense amplifiers)
  |   |    |      |
  |   |  predecoder x2 (while idle)
  v   v    v      |
 sequencer  row_decoder: NOR select, row gate, driver   array 16 x 16 bitcells | dummy_column (16 x 8T), drawn
 (C-gates,  from a shared supply cut by OFF, and a      BL/BLB x 16            | BLD, BLBD in 4 segments,
  READY)    pull-down on OFF for each word line   <-OFF------------------------ each with its detector
  ^  PCB RST WE RDENB WLEN                                   |                 | trigger line, OFF, SAE
  |                       column x 16: precharge,  write_driver,                 | write-done line, RESTORED
  |                       sense_amp (drawn): gate-input latch, rails T/F,        |          |
  |                       DONE NAND and Q driver at its foot <------ SAE --------+         DET
  |                            | DONE x 16                                                  |
  |                       completion: two levels of 4-input C-elements                      |
  +<------------------------- RDONE                      WDONE = WE and DET <----------------+
  |
 io: ACK driver, clamped low in power-down (Q is clamped at each amplifier's foot)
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

- The word line opens the addressed cell and its dummy cell. A data cell reads about 52 uA at tt through its
  long access device (W 0.42 L 1.0), 2.5 times less than the first cut's cell.
- The dummy bitline BLBD is cut into four segments of four rows. Each segment has its own precharge, a
  detector (an lvt PMOS against a weakened NMOS, tripping near 1.19 V at tt) and its restore-check gates in a
  strip beside its rows. The flags pull one shared trigger line TRIGGERB, a wired OR, since only one segment
  moves in a read. The line is released in reads only, latched once pulled, and cleared when RDENB rises, so
  a segment that leaks back while REQ is held changes nothing.
- OFF = NAND(WLEN, TRIGGERB) opens the word-line drivers' shared supply when WLEN rises and cuts it at the
  trigger, while a pull-down on each word line takes the word line low. WLEN therefore reaches no row gate.
  SAE follows the trigger line through a NOR with RDENB, so it is low in writes.
- Each amplifier is a cross-coupled latch with gate inputs: an NMOS pair on BL and BLB under the latch, its
  outputs precharged while SAE is low. Skewed inverters and the rail NANDs T = NAND(ONE, F) and
  F = NAND(ZERO, T) hold both rails in the spacer while SAE is low and never let both fall. The column's DONE
  NAND and its Q NAND and driver sit at the amplifier's foot.
- The completion tree's first level has no keepers, and the root's keeper holds RDONE through two static
  stages.

## Drawn core

`layout/core.py` draws the dummy column and the sense amplifier with gdstk, one module a cell
(`layout/dummy_column.py`, `layout/sense_amp.py`) on shared device and wire helpers (`layout/draw.py`). The
dummy column holds 16 dummy cells at a pitch of 2.75 um, a strip beside each four-row segment with its
precharge, detector, flag and restore check, and under the cells the precharge and write driver of BLD, the
trigger line's reset and hold, the OFF, SAE and RESTORED gates and the write-done line. The sense amplifier
with its column foot is one data column wide (5.6 um by 19.5 um), its input and latch pairs mirrored about
the centre line with dummy devices at the ends. `make layout` writes the GDS into build/gds, and
`make layout-png` draws doc/dummy_column.png and doc/sense_amp.png from it. Both cells sign off in their own
analog configurations (signoff/dummy_column.toml, signoff/sense_amp.toml), and signoff/seltide.toml
simulates them from their extracted layouts with no estimated wire load of their own. The layout notes
(Drawn core) describe the floorplans. A planted layout fault (a latch NMOS drawn 0.64 um wide, not 0.84 um)
must fail LVS.

## Model

`model/` holds a Python model of the read and write handshakes, run by the command bench `model` at each
corner. It simulates its own block benches and reads its parameters from them, then predicts the access
times, the split at SAE and the read-failure probability, and compares a delay chain.

- Read REQ to ACK is the sum of seven stages. Input buffer and sequencer (REQ pin to WLEN), row driver
  (WLEN to the word line at half supply, through OFF and the drivers' supply), dummy discharge of the row's
  segment, trigger to SAE, sense to the column's DONE, completion tree and ACK driver. All but the dummy discharge are measured on the blocks (model/stages.sp with one data
  column, the dummy column, sequencer, row decoder and the 15 other columns' periphery, and
  model/completion.sp with the tree, sequencer and ACK driver).
- The dummy discharge solves C dV/dt = -I(V_BL, V_WL(t)) from VDD down to the trigger threshold. C is the
  bitline's capacitance over the read swing, and I the cell's read current against bitline and word-line
  level (model/bitline.sp). The word line's waveform comes from the stages bench and the threshold from
  the thresholds bench.
- The split at SAE is the same equation on the data bitline, up to the time SAE rises. The timing margin is
  that split less three sigma of the amplifier's offset.
- A write is input, row driver, the dummy cell's flip seen on the write-done line, and WDONE to the ACK pin.
- Mismatch comes from 10 samples of each of the read-path, sense-offset and bitline benches. A bit reads
  wrong when the split and the offset sum below zero, so its probability is Q(split / sqrt(sigma_split^2 +
  sigma_offset^2)). The model gives it for the far row (0) and the near row (15) and for all 256 bits.
- The delay chain starts at WLEN and fires SAE after a fixed number of gate delays (a fan-out-of-four
  inverter, measured at the corner). It is sized so that at ss_cold the split at SAE just reaches three
  sigma of ss_cold's offset. At each corner the model gives its read REQ to ACK, its split and its failure
  probability, with the cell current's sigma from the bitline samples. Each corner's run therefore also
  simulates the blocks at ss_cold. The chain's amplifier is taken to resolve as fast as Seltide's, which
  flatters the chain.
- The bench also writes and reads row 0 (0x0000) on the whole macro and prints `read_ack_error_pct`, the
  model's read REQ to ACK against the transistors'. The locked row allows 10 %.

## Results

Every figure below is from `.ci/run` on a fresh clone of commit 7cf7921 with an empty HOME (the run named
"CI" here), unless it names another run. The dummy column and the sense amplifier are simulated from their
extracted layouts (Magic, C only) in every bench that holds them, and every other block from its schematic
with the kit's transistors, junction areas and wire loads estimated at 0.25 fF per um. The estimates and the
extracted cells' capacitors are fixed values, so no figure follows the RC corners. The pattern, startup,
hold, dummy_write and model benches run at each of the five locked corners, standby at ff_hot, read_snm
with 50 mismatch samples at each corner, sense_offset with 50 samples at tt, read_path with 50 samples at
tt and ss_cold, dummy_write with 50 samples at ss_cold and write_trip with 50 samples at fs_hot and ss_cold.

| Row | Limit | Worst | At | Source | Met |
|---|---|---|---|---|---|
| Pattern bit errors, all corners | 0 | 0 | every corner | extracted core | yes |
| Q distance from its rail at ACK | at most 10 % | 0.006 % | ff_hot | extracted core | yes |
| Read REQ to ACK | at most 5.0 ns | 4.56 ns | ss_cold | extracted core | yes |
| Write REQ to ACK | at most 4.0 ns | 3.35 ns | ss_cold | extracted core | yes |
| ACK after the last flip, least | at least 0 ns | 0.65 ns | ff_hot | extracted core | yes |
| Bitline split at SAE, least | at least 120 mV | 1053 mV | fs_hot | extracted core | yes |
| Read handshake energy, worst word (0x0000) | at most 5 pJ | 7.75 pJ | tt | extracted core | no, pending |
| Sense offset sigma (50 samples) | at most 15 mV | 10.87 mV | tt | extracted amplifier | yes |
| Read SNM, mean less 3 sigma at 1.62 V (50 samples) | at least 100 mV | 372.4 mV | sf_cold | schematic bitcell | yes |
| Start-up faults | 0 | 0 | every corner | extracted core | yes |
| Standby current, PD high (stretch) | at most 20 uA | 4.23 uA | ff_hot | extracted core | yes |
| Model against transistors, read REQ to ACK | at most 10 % | 1.65 % | sf_cold | model and extracted core | yes |

Rows of our own, from the Design review:

| Row | Limit | Worst | At | Met |
|---|---|---|---|---|
| RDONE beyond its rails | at most 50 mV | 34.3 mV | ss_cold | yes |
| Periphery supply droop | at most 5 % | 4.68 % | ff_hot | yes |
| Q leaves its rail, SAE falls or the word line reopens with REQ held 50 us after a read | 0 | 0 | every corner | yes |
| Read-path split at SAE, mean less 3 sigma (50 samples) | at least 120 mV | 1451 mV | tt | yes |
| WDONE after the far dummy flip, 50 samples | at least 0 ns | 1.40 ns | ss_cold | yes |
| WDONE after the far dummy flip, nominal | at least 0 ns | 0.79 ns | ff_hot | yes |
| WDONE pulses before the word line, SAE pulses in writes, ACK before SAE, WDONE with no flip | 0 | 0 | every corner | yes |
| Static write trip point, mean less 3 sigma (50 samples) | at least 0.2 V | 0.454 V | fs_hot | yes |
| Extracted sense amplifier offset sigma (its own configuration) | at most 15 mV | 10.87 mV | tt | yes |
| Model's read REQ to ACK | at most 5.0 ns | 4.61 ns | ss_cold | yes |

A held write draws 0.09 uA from the sense supply at ff_hot, as little as idle (hold bench in CI), so A5 holds.
The whole held write draws 18.3 uA at ff_hot against 7.3 uA idle and 5.8 uA at tt against under 0.01 uA
idle. The difference is the restore check's gates on the written segment, which floats near 0.7 V through a
write and is not cut off while the write lasts.

Per corner, from the pattern bench in CI:

| Corner | Read ACK (ns) | Write ACK (ns) | Flip margin (ns) | Split at SAE (mV) | Read energy (pJ) | VDDP droop (%) | Read return to zero (ns) | Read cycle (ns) | Write cycle (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.05 | 2.29 | 0.87 | 1488 | 7.75 | 2.19 | 2.94 | 6.12 | 3.59 |
| ss_cold | 4.57 | 3.35 | 1.33 | 1485 | 6.16 | 1.83 | 4.67 | 9.42 | 5.32 |
| ff_hot | 2.46 | 1.86 | 0.65 | 1461 | 10.04 | 4.68 | 2.20 | 4.77 | 2.91 |
| sf_cold | 4.14 | 2.88 | 1.06 | 1565 | 6.08 | 1.88 | 4.23 | 8.56 | 4.63 |
| fs_hot | 3.80 | 2.98 | 1.16 | 1053 | 6.37 | 2.19 | 3.50 | 7.44 | 4.79 |

The read path's own figures, from the same runs:

| Corner | OFF to word-line fall (ns) | Data bitline drop when OFF rises (mV) | Swing at the word line's fall (V) | Least data bitline (V) | Least dummy segment (V) |
|---|---|---|---|---|---|
| tt | 0.147 | 1278 | 1.47 | 0.273 | 0.036 |
| ss_cold | 0.192 | 1306 | 1.46 | 0.115 | -0.054 |
| ff_hot | 0.131 | 1246 | 1.45 | 0.431 | 0.204 |
| sf_cold | 0.155 | 1404 | 1.54 | 0.032 | -0.070 |
| fs_hot | 0.199 | 888 | 1.05 | 0.506 | 0.229 |

The word line now falls within 0.2 ns of OFF at every corner, but the segments, extracted at about 12 fF
against 18 fF on a data bitline, trip when the data bitlines have already dropped about 1.3 V, so the read
still swings most of the supply (Design failures, section Local segment detectors still left the swing near
1.5 V).

At tt the worst read (0x0000 at row 0) draws 7.75 pJ: 3.80 pJ from the core supply (periphery, bitline
restore and sequencer), 2.26 pJ from the sense amplifiers and 1.68 pJ from io, with 0.01 pJ from the array.
The budget of the read path's revision against what we measured is below. The by-supply figures are CI's.
The split of the core supply by block comes from a short run of the pattern deck at tt (write and read 0x0000
at row 0) with the periphery supply of each block taken through its own meter, on the extracted core and on
the schematic. It reads the same 7.75 pJ as CI.

| Part | Budget (pJ) | Measured, extracted (pJ) | Schematic (pJ) | Where it is measured |
|---|---|---|---|---|
| 16 Q pins, buf_2 input and 20 fF each | 1.13 | 1.13 | 1.13 | the bench's load, 16 x 21.7 fF x VDD^2 |
| QB, Q drivers, ACK, the read's own input toggles | 0.35 | 0.55 | 0.34 | io supply less the pins |
| Rails, amplifier internal nodes, DONE | 0.92 | 2.26 | 1.47 | sense supply |
| Completion tree and RDONE | 0.35 | 0.25 | 0.26 | completion block's meter |
| Data bitlines | 0.41 | 0.95 | 0.67 | data columns' meter (precharge and write drivers) |
| Word line, OFF, trigger, SAE and tails, PCB, RST, sequencer | 1.15 | 2.61 | 1.83 | dummy column 1.37, row decoder 0.37, sequencer and the rest 0.87 (schematic 0.83, 0.35, 0.65) |
| Short-circuit, leakage, estimate error | 0.50 | in the lines above | in the lines above | |
| Total | 4.81 | 7.75 | 5.70 | |

Start-up in CI, from PD release or REQ to ACK for the reads that cross power-down:

| Corner | First read after power-up (ns) | Read held through a PD pulse, from PD fall (ns) | Read woken from sleep, from PD fall (ns) | VDDP at the end of the 1 us sleep (V) | Errors |
|---|---|---|---|---|---|
| tt | 4.16 | 4.44 | 3.95 | 1.83 | 0 |
| ss_cold | 6.72 | 7.08 | 5.84 | 1.65 | 0 |
| ff_hot | 3.13 | 3.27 | 3.45 | 0.56 | 0 |
| sf_cold | 5.94 | 6.81 | 5.31 | 1.65 | 0 |
| fs_hot | 4.85 | 4.88 | 5.32 | 0.58 | 0 |

The sleep before the woken read is 1 us (3 us before). The periphery supply sags to 0.56 V at ff_hot and
0.58 V at fs_hot in it, and stays up at the cold corners, where a longer sleep showed nothing more. The bench
starts rows 5 and 9 with 0.1 V between each cell's nodes, since a noiseless power-up left them metastable at
ss_cold (Design failures, section First read after power-up wrong at ss_cold).

From the model bench in CI (model, and the whole macro's one write and read of row 0 with the extracted
core). Seltide datasheet, section Model, has every stage and figure.

| Corner | Read, model (ns) | Read, macro (ns) | Error (%) | Write, model (ns) | Write, macro (ns) | Array read failure (log10) | Delay chain read (ns) | Chain split (mV) | Chain bit failure (log10) | Seltide over chain |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.04 | 3.03 | 0.37 | 2.21 | 2.27 | -982 | 2.23 | 43.8 | -3.29 | 1.36 |
| ss_cold | 4.61 | 4.54 | 1.38 | 3.26 | 3.33 | -1273 | 3.44 | 35.4 | -2.86 | 1.34 |
| ff_hot | 2.41 | 2.44 | 1.29 | 1.78 | 1.85 | -855 | 1.74 | 44.2 | -2.58 | 1.38 |
| sf_cold | 4.19 | 4.13 | 1.65 | 2.79 | 2.86 | -1905 | 3.07 | 14.2 | -0.92 | 1.36 |
| fs_hot | 3.75 | 3.76 | 0.35 | 2.90 | 2.97 | -450 | 2.82 | 48.9 | -4.20 | 1.33 |

- The chain, sized at ss_cold for three offset sigmas, would read about 1.35 times as fast, since Seltide
  waits for the dummy segment and lets the data bitline swing. Its margin follows the gates rather than the
  cells, so at sf_cold it leaves 14 mV and a bit fails about once in eight reads.
- Both planted circuit faults are caught in CI. The unprecharged write-done line ends the write of row 15
  before the dummy cell flips, so no flip-to-WDONE figure comes out at any corner. The SAE driver drawn at a
  quarter of its width takes the model's read to 5.77 ns at ss_cold in CI, past the 5.0 ns of our row, and
  5.30 ns at sf_cold (2.89 to 5.77 ns over the corners).

## Corners and crossings

Outside CI we ran the whole-macro pattern bench with the extracted core at ss_hot (ss, 125 C, 1.62 V) and
ff_cold (ff, -40 C, 1.98 V), and the read SNM, sense offset, trigger threshold and write-trip benches at all
five crossings, on the circuits of commit 7cf7921. Every row of the specification holds there. Our own row on the periphery supply droop is missed at ff_cold, 5.22 % against at most 5 %, and stays listed in signoff/pending. The closest specification figures are the write REQ to ACK at ss_hot, 3.54 ns against 4.0 ns, and the largest offset sigma, 11.5 mV at ff_cold. Corner crossings gives the tables and
says what was not run.

## Run time

The CI run above (7cf7921) took 41.2 minutes of wall time on 8 cores and 203.6 minutes of CPU (user 11,933 s and system 284 s), against the 30 minutes of wall time aimed at, the 120 that bound it, and the 240 minutes of CPU that a machine of 2 cores could finish within that bound. Its tests waited about 4 minutes for the pattern bench's memory slots, which crossing runs outside CI held at the end. The run before it, on f75c965 with the same circuits and no other load, took 35.1 minutes and 200.3 minutes of CPU, and failed on the startup row that 7cf7921 fixes.

- The pattern bench runs each pass as two processes of eight rows, four a corner. In CI each process took
  2.5 to 4.2 minutes of CPU (tt 173 to 204 s, ss_cold 222 to 251 s, ff_hot 153 to 167 s, sf_cold 202 to
  233 s, fs_hot 188 to 216 s), 67 minutes for the whole bench against 167 before, and 2.7 GB each, almost all
  of it per-device copies of the kit's models. The spice options take `chgtol=1e-13`, which cut a full
  pattern process's CPU by 32 % on the earlier circuit with ACK within 0.67 % and read energy within 0.2 %
  of the default. `set xtrtol=2` saved 18 % there on its own and was not combined with it, since the two
  together were not compared.
- `.ci/run` runs four sign-off jobs at once, and the pattern processes of every corner share five memory
  slots with the model's whole-macro runs, so at most seven runs of the whole macro (about 18 GB) are held in
  the 24 GB at once.
- The start-up bench's sleep is 1 us, not 3 us. The periphery supply sags only at the hot corners, and there
  it falls to 0.56 V within that time.
- The specification's rows took 30 minutes of wall time, and the model fault, which reruns the model bench at
  every corner, about 7 more.

## Use

```
make            # builds the masters and the drawn core, runs the pattern bench at tt and prints its table
make test       # runs the tests and the whole sign-off of every configuration
make corners    # block, pattern and startup benches at the corner crossings
make layout-png # redraws the pictures of the drawn core
make plots      # draws the datasheet's plots from the last whole sign-off run (build/signoff/seltide)
```

The tests alone run with `python3 -m pytest -q tests`. Continuous integration runs `.ci/run`, which
installs what it uses where it is missing, builds from source, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs the tests.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), together with
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout (which signoff calls), Python 3
with NumPy, pytest and gdstk, the klayout Python module and matplotlib for the pictures, and the sky130A
kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Rows that are not met yet,
and parts of the specification that are not built yet, are listed in `signoff/pending` with their reason and
best figure.

Seltide has no synthesized logic: the sequencer and the completion tree are transistor circuits, so there
is no OpenROAD flow and no planted logic fault. Three planted faults are patches that sign-off applies to a
copy, each of which must fail its check.

| Fault | Configuration | Must fail |
|---|---|---|
| A latch NMOS of the sense amplifier drawn 0.84 um wide, not 1.0 um | sense_amp | LVS |
| The write-done line drawn and netlisted with no precharge device | dummy_column | write_done_after_flip, WDONE after the far dummy cell has flipped |
| The SAE driver's PMOS drawn and netlisted 1.0 um wide, not 4.0 um, which slows the model's trigger stage | seltide | model_read_req_to_ack, the model's read REQ to ACK within 5.0 ns |

## Files

| Path | Content |
|---|---|
| cells/ | one block a file: the leaf cells, and array, column and seltide above them |
| layout/ | the gdstk script of the drawn core, one module a drawn cell on shared helpers, and the picture script |
| benches/ | ngspice decks, the SystemVerilog handshake masters and the measurement scripts |
| signoff/ | the configurations, the locked limits and the pending list |
| model/ | the model's equations, its block benches, their measurement and the model bench |
| scripts/ | the array generator, the delay-table, crossings, split statistics and plot scripts |
| doc/ | datasheet, design review, design failures, layout, delay tables and corner crossings |
| tests/ | tests of the measurement scripts with their inputs in tests/cases/, and the planted faults |
