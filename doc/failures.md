# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are schematic at tt unless
stated.

## Write completion from the quiet dummy bitline too slow

- Seen: the dummy_write bench (dummy column and sequencer, row 15) took 4.72 ns from REQ to WDONE at ss_cold,
  with the REQ pin buffer and the ACK driver still to add against the 4.0 ns limit. The worst of 50 mismatch
  samples took 5.86 ns.
- Cause: the plan lets QB lift the pre-discharged BLBD through the dummy cell's NMOS access device, which
  levels off near 0.67 V at ss_cold. The write detector (an lvt NMOS against a long PMOS, 0.53 V by a DC
  sweep) took 1.1 ns to report the pre-discharge and then 1.5 ns to see BLBD cross its threshold, because
  the overdrive at the end of the rise is only about 0.1 V. A first attempt with a detector of W 4.0 against
  W 0.42 L 1.0 and a second with the sense amplifier load cut off BLBD in writes moved the figure by less
  than 20 ps.
- Fix: the fallback of the plan, recorded as a design change. Each dummy cell has a minimum flip-sense NMOS
  gated by its QB on a write-done line that is precharged between accesses. WDONE is WE and the inverted
  line. The pre-discharge, ARM and the lvt detector are gone. The same bench gives 1.43 ns at ss_cold,
  0.94 ns at tt, 1.26 ns at fs_hot and 0.74 ns at ff_hot, with WDONE 0.47, 0.29, 0.38 and 0.22 ns after
  the dummy cell's flip.

## Read trigger fired late and let the bitlines swing fully

- Seen: at tt the trigger switched with BLBD near 0.7 V, SAE rose 0.3 ns later and the word line fell
  after another 0.4 ns, so the read bitlines reached 0 V.
- Cause: a trigger of standard PMOS in series switches about |Vtp| plus an overdrive under VDD (1.0 V at
  tt, 0.76 V at ss_cold by a DC sweep).
- Fix: the bitline PMOS of the trigger is an lvt device of W 3.0 L 0.35, which moves the threshold to
  1.22 V at tt, 0.97 V at ss_cold and 1.50 V at ff_hot.

## ACK held high after a read

- Seen: at tt, 2 ns after REQ fell, ACKB had risen only to 0.5 V with every reset condition met.
- Cause: the release path is five PMOS of W 2.0 in series, about 0.4 um of effective width, against a
  keeper NMOS of W 0.42 L 1.0.
- Fix: W 4.0 for the five series PMOS and L 2.0 for both keeper devices.

## Standby leakage over the stretch row

- Seen: the standby bench at ff_hot gave 26.7 uA, 18.1 uA of it from the io supply.
- Cause: in power-down the inputs idle low and Q and ACK are clamped low, so the second-stage PMOS of every
  input buffer, the Q driver PMOS and the large power-down buffer sit off and leak, all standard-threshold.
- Fix: high-threshold PMOS in the input buffers' second stage and in the Q drivers, and a power-down buffer
  cut from 15 um to 5 um in its last stage, since power-down is not timed.

## Both rails low from a balanced latch

- Seen: in the sense_offset bench at tt and fs_hot with an exactly balanced input and no mismatch, T and F
  were both fully low about 2.6 ns after SAE. Splits of 0.5 mV and more resolved in time.
- Cause: a latch stuck at its metastable point holds both nodes at 0.56 to 0.79 V, under the trip point
  of both low-threshold inverters at every corner but ff_hot. Skewing them further doubled the SAE to rail
  delay and still failed at ss_cold.
- Fix: each rail NAND takes the other rail as a third input, so the first rail to fall holds the other
  high.

## Completion tree stuck high at ss_cold

- Seen: the startup bench at ss_cold acknowledged its first read and never dropped ACK. RDONE stayed high
  after SAE fell and every rail was back in the spacer.
- Cause: in the first-level C-elements four PMOS of W 2.0 in series had to pull the output up against a
  keeper NMOS of W 0.42 L 1.0. At ss_cold, with |Vtp| near 0.92 V at 1.62 V, the output stopped at 0.56 V
  and the root never saw its inputs high. A bench of the completion block alone showed the same.
- Fix: keeper devices of L 4.0 in both C-element kinds and W 3.0 for the first level's PMOS stack. The
  block bench then returns RDONE to 5 mV at ss_cold.

## ACKB lifted early by charge sharing

- Seen: in the dummy_write bench ACKB rose to 0.72 V at ss_cold and 0.57 V at sf_cold the moment REQ fell,
  with the dummy bitlines still low. An ACK driver with a low threshold would have dropped ACK before the
  return to zero was done.
- Cause: the release was a stack of five PMOS on ACKB (REQI, RDONE, WDONE and the two bitline sensors).
  Its inner nodes kept their charge from the idle state, and the first device to turn on shared it with
  ACKB. With the stack in the other order the bitline sensors' gates coupled ACKB 0.4 V above VDD at ff_hot
  instead.
- Fix: a static NAND4 of the inverted request, NOR(RDONE, WDONE) and both bitline-high signals drives a
  single release PMOS. In the set stack RDONE and WDONE sit next to ACKB and REQI next to ground.

## Standby current of a metastable array

- Seen: after the io change the standby bench at ff_hot read 16 mA from the array supply.
- Cause: a bench fault, not a circuit one. The supplies ramped from 0 V with no state set, and a
  symmetric cell powered up without noise stays at its metastable point in simulation, where both
  inverters conduct.
- Fix: the standby bench sets the array to a checkerboard by .ic and takes the current after PD has
  held the periphery off for 19 us.

## Read energy over the limit on the worst word

Reading 0x0000 is the costliest read, because Q returns high between reads and every 0 bit swings its pin,
its driver and the heavier F rail. The figures below are from a short run of the pattern bench's deck at
tt (write and read 0x0000 and 0xFFFF at row 15, then 0x5555 at row 0), schematic, with the energy of the
0x0000 read split by supply (core with the periphery, sense amplifiers, io).

| Step | 0x0000 read (pJ) | core | sense | io | Read REQ to ACK at tt (ns) |
|---|---|---|---|---|---|
| First cut | 9.44 | 5.16 | 1.84 | 2.44 | 1.99 |
| Attempt 1 | 7.76 | 4.15 | 1.18 | 2.44 | 2.02 |
| Attempt 2 | 7.23 | 3.97 | 1.11 | 2.15 | 1.96 |
| Attempt 3 | 7.15 | 3.87 | 1.12 | 2.15 | 2.01 |

- Attempt 1: the dummy column lost its sense amplifier load, the trigger became a held latch with
  word-line-off straight from it, the amplifier gained an isolation gate of its own (ISOB), latch pairs
  went from 1 um2 to 0.5 um2 of NMOS, the tail from W 3.0 to 1.0, the rail NANDs and the completion
  stacks to near minimum. The sense supply fell by a third. Every bitline still reached 0 V.
- Attempt 2: smaller Q drivers and output NANDs, WLEN and WLOFFB devices cut to W 0.42 and 1.0 in all 16
  row gates, and precharge devices from W 1.0 to 0.64. The word line now falls 0.43 ns after the trigger,
  but every bitline still reached 0 V. The same short run at ss_cold read in 2.97 ns and wrote in 1.69 ns.
- Attempt 3: smaller PCB, WLEN and SAE drivers for their lighter loads, isolation devices from W 0.84 to
  0.55 with a smaller ISOB driver, and first-level C-element pull-ups from W 1.5 to 1.2. It gained 0.08 pJ.
- Cause: the bitlines still swing fully. A cell reads at about 170 uA, so a data bitline falls at about
  5.6 V per ns at tt, and the word line is on for 0.7 ns (0.27 ns from its rise to the trigger, 0.43 ns
  from the trigger to its fall through OFF, WLOFFB, the row gate and its driver). Even a loop of 0.1 ns
  from trigger to word line would leave a swing near 1 V. Restoring 16 bitlines of about 34 fF each (the
  latch node rides the bitline until ISOB) costs about 1.7 pJ, and the 16 Q pins with their buffer inputs
  and wire about 1.4 pJ more on a word of zeros. With the rest of the periphery near its floor (about
  2 pJ for SAE, ISOB, PCB, WLEN, WLOFFB, the word line, the rails and the completion tree), the worst read
  stays near 6 pJ or more. Reaching 5 pJ needs a bitline swing under about 0.5 V, so a read current about
  four times smaller at the same write margin (for example an underdriven read word line from a
  regulated level, which at ss_cold pushes read REQ to ACK past its limit with a simple follower), or a
  different sense scheme whose latch does not ride the bitlines. Neither is built, so the energy row
  stays pending with 7.15 pJ as its best figure.

The read path was then rebuilt (Seltide architecture, section Revision after the drawn core): a cross-coupled
latch with gate inputs and its column foot drawn at the column pitch, a dummy bitline in four segments, a
word-line-off path of four stages, and a data cell with a read current 2.5 times smaller (access and pull-up
devices L 1.0). Three attempts of that architecture are recorded below. "Pattern" is the pattern bench through
`signoff sim` at one corner, with the drawn core extracted unless marked schematic.

| Attempt | Worst read at tt (pJ) | core | sense | io | Read REQ to ACK at ss_cold (ns) | Source |
|---|---|---|---|---|---|---|
| 4, first cut of the new path | 7.06 | 3.57 | 1.60 | 1.88 | not run | pattern, schematic |
| 5, amplifier and dummy column resized | not run as one state | | | | not run | block benches, below |
| 6, WLEN in OFF, lighter segments, resized rows | 7.75 | 3.80 | 2.26 | 1.68 | 4.56 | CI on 7cf7921 |

- Attempt 4: the amplifier's input pair W 2.0 L 0.5 behind a weak tail, with its rails, DONE NAND and Q
  driver at its foot. Each segment's line ran down the column to a NAND trigger at its foot, and OFF cut the
  word-line drivers' shared supply, grounded it and pulled each word line down. Bit errors 0, read REQ to
  ACK 2.12 ns at tt. The data bitlines had dropped 0.90 V when OFF rose and swung 1.11 V by the word line's
  fall. The C-element keepers took 0.68 pJ.
- Attempt 5: the amplifier sized down (pair W 1.5, DONE pull-ups W 0.5, Q NMOS W 0.84), a detector, flag and
  restore check beside each segment with a wired-OR trigger line, the shared supply cut and not grounded,
  and the completion tree's first level without keepers. Its blocks were measured apart: the amplifier drew
  146 fJ from the sense supply and 100 fJ from VDDIO a column, extracted, and the segments' block bench gave a
  data drop of 1.48 V at SAE at tt. The whole macro was not run in this state.
- Attempt 6: WLEN folded into OFF so it no longer reaches the row gates, the segments and the trigger line
  routed on M3, a write driver whose D input sees small gates only, the word-line header and driver sized for
  the read time at ss_cold. On the schematic the same read draws 5.70 pJ (a short run of the pattern deck at
  tt), so the extraction adds about 2 pJ, mostly in the amplifiers (0.8 pJ) and the dummy column (0.5 pJ).
- Analysis: the 16 Q pins take 1.13 pJ, and each column's amplifier and foot about 146 fJ from the sense
  supply and 100 fJ from VDDIO extracted (Design failures, section Amplifier read energy stayed near 146 fJ a
  column), 3.9 pJ for the columns' outputs alone. The segments stay at 12 fF against 18 fF on a data
  bitline, so the data bitlines swing about 1.4 V (section Local segment detectors still left the swing near
  1.5 V). The changes that this analysis names and that were not tried are SAE-gated switches that keep the
  amplifier's inner drains low while SAE is low, a foot redrawn with F, SA and SAB under 3 fF of wiring,
  and segment strips whose devices and wiring stay under 6 fF. The row stays pending with its best figure.

## Held write still drew crowbar current at hot corners

- Seen: the hold bench (REQ held 50 us after ACK) at ff_hot drew 13.2 uA a column from the sense supply in a
  held write, against 0.0003 uA idle, with ISOB already cutting the amplifier off the bitlines in writes.
- Cause: ISOB follows WE through two gates, so the written-low bitline pulls a latch node to the isolation
  floor for 250 to 560 ps first. At 125 C the isolated node then leaks toward the bitline through the off
  isolation device, to 0.76 V by 100 us, and the low-threshold rail inverter sits half on.
- Fix: each rail threshold is a NOR of its latch node and a local SAEB, held low while SAE is low, so no path
  runs through a half-low latch node. The same bench gives 0.02 uA from the sense supply at ff_hot. The
  sequencer's BLBD restore sense, which a write leaves near 0.9 V, is cut off while REQ is in (7 uA at tt
  before).

## RDONE lifted past VDD by its own output stage

- Seen: with the root C-element buffered by two static inverters, RDONE still rose 51 mV above VDD at tt
  just before it fell in the return to zero.
- Cause: the fast edge of the first buffer coupled through the last stage's gate-drain capacitance into an
  RDONE that carried only a few gate loads.
- Fix: a minimum first buffer for a slower edge, and the 10 fF wire from the tree to the sequencer, which the
  first cut left out. The short run at tt gives +26 mV.

## Extracted amplifier resolved one way whatever the split

- Seen: the first extracted sense amplifier always pulled SA low in the sense_offset bench.
- Cause: SAB's track ran beside the SAE track and took 1.43 fF from it against 0.61 fF on SA, so the rising
  SAE kicked SAB up.
- Fix: VSS shield tracks on both sides of SA and SAB with SAE below them, and SAE run on to the mirror
  position after the SAE inverter was added. The systematic offset is -1.27 mV at tt, -0.99 mV at ss_cold
  and -1.50 mV at ff_hot (sense_offset with no mismatch, extracted).

## ACK at once after power-down release with REQ held

- Seen: the startup bench at tt with the extracted core acknowledged its first read 0.96 ns after REQ with Q
  at 0xFFFF, and the read after the power-down pulse returned 0xFFFF too (27 wrong bits). The pattern
  bench, which starts idle, did not show it.
- Cause: with RDONE now behind two static stages from a keeper-held state node, the completion tree came out
  of the VDDP ramp with RDONE high (1.75 V) for longer than the dummy bitlines took to restore, so READY rose
  with RDONE still high and the held REQ set ACK.
- Fix: READY also waits for RDONE and WDONE to be low (the sequencer's NOR of the two in its set stack).

## Write acknowledged at once after a power-down pulse at ss_cold

- Seen: with the READY fix, the startup bench at ss_cold acknowledged the write that follows the power-down
  pulse 0.40 ns after REQ, before 8 cells had flipped. tt and sf_cold gave 0 errors.
- First suspect, wrong: the drawn write-done line not yet restored when the write began. Making ACK's release
  and READY also wait for DET gave 20 errors instead of 8 and was taken back.
- Cause, found from the trigger, rail and completion nodes of the same run: the pulse comes while a read is
  under way. RDEN fell with VDDP near 1.1 V, and the dummy column's own RDENB inverter, on VDDP, rose only to
  0.3 to 0.7 V at -40 C. The read trigger stayed set, SAE stayed at VDDP, and the amplifiers resolved rails
  in power-down. In the VDDP ramp those stale rails brought RDONE up just after READY had started to rise,
  and the first-level C-elements took about 1.5 ns to bring it down again once SAE fell. The repeated read
  was acknowledged with RDONE still high, and its late sense then held RDONE high into the write.
- Fix: the sequencer hands RDENB to the dummy column from the always-on supply, and the dummy column's
  enable inverter is gone. The trigger now clears as RDEN falls whatever VDDP does, so no rail resolves in
  power-down. The startup bench then gave 0 errors at ss_cold and tt (`signoff sim signoff/seltide.toml
  startup`, extracted core).

## Model stages that agreed only by cancelling

- Seen: the first stages bench carried the 15 other columns as lumped capacitors on SAE, ISOB, PCB and WE,
  and 5 fF on REQ_IN that the macro does not have. Its stages summed to 2.67 ns at tt against 2.665 ns on
  the whole macro, but REQ to the word line was 0.11 ns slow and the word line to the first rail 0.10 ns
  fast (compared node by node with a short whole-macro run at tt, schematic except the drawn core).
- Cause: the lumped loads, estimated from gate areas, were heavier on PCB than the precharge gates and lighter
  on SAE than the extracted amplifiers with their wiring.
- Fix: the stages bench instantiates the periphery of the 15 other columns on bitlines of 28 fF with no cells,
  and the macro's own wire estimates. Each node then lands within 20 ps of the macro's.

## Completion bench acknowledged before the rails fell at sf_cold

- Seen: the model's completion bench raised ACK before its rails fell at sf_cold, and the model bench stopped.
- Cause: the bench held the T rails high from the always-on supply while the F rails came up with VDDP after
  PD fell, so each column NAND saw a completed pair while VDDP rose. RDONE sat between 0.45 and 0.6 V when
  REQ came 1 ns after PD, and ACKB fell. The macro's rails both come from the amplifiers' supply, so this
  was the bench's own fault.
- Fix: the T holders run from VDDP, REQ waits 2 ns after PD, and the bench refuses a run whose ACK is high
  before the rails fall.

## Completion keepers took a twelfth of the read energy

- Seen: with the gate-input amplifier, the C-element tree drew 0.68 pJ of the 6.74 pJ read of 0x0000 at tt
  (short run of the pattern deck with the periphery supply split by block). A bench of the tree alone, sixteen
  DONE inputs driven by NAND2 gates, gave 0.73 pJ a read and 0.48 ns from DONE to RDONE.
- Cause: each of the five C-elements toggles a keeper whose two gates are W 0.42 L 4.0, about 28 fF in all,
  and a keeper strong enough to be cheap (L 1.0) fights the stacks and raised the tree's energy to 1.39 pJ.
- Fix: the four first-level elements have no keeper. Their outputs float only between the first and the last
  DONE edge of their group, and the root keeps a keeper whose PMOS is L 0.5 and whose NMOS stays L 4.0 against
  the slow PMOS stack. The tree bench gives 0.30 pJ, 0.44 ns at tt, and at ss_cold 0.71 ns from DONE to RDONE
  and 0.74 ns back (1.55 ns with every keeper).

## Segment trigger at the column's foot left the read swing unbounded

- Seen: the first segmented dummy column, drawn and extracted, in a block bench of one data column reading
  row 0 at tt. The data bitlines had dropped 0.49 V when the segment crossed its trip point and 0.96 V when the
  trigger reached half supply, the word line fell 0.36 ns after the trigger, and the least data bitline was
  0.32 V (0.10 V at ss_cold).
- Cause: every segment ran down the whole column to a NAND of the four segments at its foot, so a segment
  came to 13 to 15 fF against about 18 fF on a data bitline, and the NAND tripped near 0.94 V at tt. OFF
  carried about 130 fF (a 16 um header, a supply pull-down, sixteen 3 um word-line pull-downs and the wire
  across the array) for word lines sized at 160 fF, where the long access gates give about 73 fF.
- Fix: each segment has its precharge, a detector tripping near 1.2 V and its restore-check gates beside its
  own four rows, and the detectors pull one shared trigger line as a wired OR. The word-line drivers and the
  OFF path are sized for the 73 fF word line, and the shared supply is only cut, not grounded.

## Local segment detectors still left the swing near 1.5 V

- Seen: with a detector and flag beside each segment (second attempt), the extracted block bench at tt gave a
  data drop of 0.81 V when the flag crossed half supply, 1.48 V at SAE, 0.32 ns from the flag to the word
  line's fall (0.46 ns at ss_cold) and a least data bitline of 0.31 V.
- Cause: each extracted segment still carries about 7 fF of wire in its strip and its link from the cells,
  and 12 to 14 fF in all, so it falls only about 1.3 times as fast as a data bitline. The shared trigger line
  carries 23 fF, and the word line keeps falling at about 2.8 V per ns through the loop.
- Fix tried (third attempt): WLEN folded into OFF (OFF = NAND(WLEN, TRIGGERB)), so WLEN no longer reaches the
  16 row gates, each segment routed on M3 at minimum width, and the trigger line on M3. The segment came to
  12.1 fF, the lighter segment lost the coupling that used to start it 0.08 V low, and the swing stayed (drop
  at SAE 1.51 V at tt). The three blocks drew 0.13 to 0.27 pJ less a read. A flag a third of a data bitline
  would need the detector's devices and the strip's wiring under 6 fF together.

## A floating detector flag fired with no split

- Seen: with the detector's output flag left floating outside reads, the trigger fired with no split 1.6 ns
  after RDENB fell at fs_hot and 8 ns after at ff_hot.
- Cause: the four lvt detector PMOS leak together, every flag rose to about 0.6 V, and OFF's skewed inverter
  latched.
- Fix: the detector is a static gate whose supply is cut outside reads, with a clear device on RDENB. A long
  load on the flag alone put its channel charge on the flag (a read tripped only at a segment of 0.36 V), so
  the long device sits under the segment-gated NMOS instead.

## Gate-input amplifier offset at 25 mV with a small pair

- Seen: the first sizing of the gate-input latch (input pair W 1.0 L 0.5, tail W 0.84 L 0.15) gave an offset
  sigma of 25 mV in 50 mismatch samples at tt, schematic, against the 15 mV limit.
- Cause: the input gates sit near VDD, so the pair runs at a high overdrive, where its current-factor mismatch
  counts more than its threshold mismatch. Probing one device at a time, the pair counted fully, the latch
  NMOS about two thirds as much, the latch PMOS and the precharge hardly at all.
- Fix: a weak tail (W 0.42 L 0.5) for a lower overdrive, a wider pair and a longer latch NMOS. The drawn cell
  then gave 7.48 mV (pair W 2.0) and, sized down for energy, 10.86 mV (pair W 1.5 L 0.5, latch NMOS W 0.84
  L 0.4), both extracted with 50 samples. A pair of W 1.0 with latch NMOS of W 0.64 gave 15.8 mV extracted.

## Coupling between the amplifier's latch nodes in the first drawing

- Seen: 1.3 fF between SA and SAB in the first extraction of the column-pitch amplifier.
- Cause: four M2 drops at a 0.4 um pitch carried the two nodes side by side to the cross-coupled gates.
- Fix: one poly gate line on each side, so the nodes no longer run beside each other.

## Amplifier read energy stayed near 146 fJ a column

- Seen: the column-pitch amplifier with its foot drew 146 fJ from the sense supply and 100 fJ from VDDIO for one
  read of a 0 at tt, extracted (101 and 84 fJ on the schematic), against about 75 and 80 fJ that a 5 pJ read
  leaves it. SAE to DONE was 1.15 to 1.20 ns at ss_cold, extracted.
- Cause: with the supply pins split by group on the schematic, the SAE precharge devices took 49 of the 101 fJ,
  since the inner drains and TAIL return to VDD less Vtn while SAE is low and every read refills the pair's
  channel. DONE's fixed load of about 7 fF took 23 fJ, the rails 16 fJ, and the extraction adds about 45 fJ,
  mostly the wiring of F, SA, SAB, DONE and ZERO. The Q pin alone takes 79 fJ from VDDIO.
- Fix, not yet built: SAE-gated switches between the latch NMOS and the inner drains, so the pair's channel
  and the drains stay low while SAE is low, and a foot redrawn with F, SA and SAB each under 3 fF of wiring.

## First read after power-up wrong at ss_cold

- Seen: CI on the rebuilt read path, startup bench at ss_cold: the first read of row 5 returned 0xFFFF, 16
  wrong bits against the word that power-up left. Every other corner passed.
- Cause: a bench fault. With the supplies ramped from 0 V and no noise, the data cells of rows 5 and 9 stayed
  at their metastable point, Q and QB both at 0.61 V, which at -40 C and 1.62 V lies under both thresholds of
  the long-device cell. The read then saw no split, and the amplifier resolved on its own offset. With the
  first cut's cell the same rows had resolved during the ramp.
- Fix: the bench starts each cell of rows 5 and 9 with 0.1 V between Q and QB at time 0, standing for the
  mismatch that decides a real cell's power-up state (a word of zeros). The startup bench then gave 0 errors at
  ss_cold through `signoff sim`.
