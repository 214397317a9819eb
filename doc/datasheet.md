# Seltide datasheet

Seltide is a 16-word by 16-bit static RAM macro for sky130 with a four-phase REQ/ACK interface and no clock.
A dummy column of one cell per row is accessed with the addressed row and times each access. A read ends
when all 16 sense outputs are valid dual-rail pairs, a write when the dummy cell has flipped. The dummy
bitline is cut into four segments, and the sense amplifiers are gate-input latches drawn at the column pitch. Every block is
a transistor netlist on the kit's 1.8 V devices, and the dummy column and the sense amplifier are also drawn.

## Runs and sources

Each figure below names the run that made it and its source.

| Run | What it is |
|---|---|
| CI | `.ci/run` on a fresh clone of commit 7cf7921, the whole sign-off of every configuration, with the model bench and the three planted faults |
| Crossings | `signoff sim` of the crossings configuration outside CI on the circuits of commit 7cf7921 (Corner crossings) |

| Source | Meaning |
|---|---|
| extracted core | the dummy column and the sense amplifier from their drawn and extracted layouts (Magic, C only), every other block from its schematic with the kit's transistors, junction areas and estimated wire loads |
| schematic | every block from its schematic |
| model | the Python model of the access time and margins |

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
| VDD, VDDA, VDDS, VDDIO | supply | See Supplies |
| VSS | ground | |

Q and ACK are specified for at most one sky130_fd_sc_hd__buf_2 input and 20 fF of wire each. A heavier
load on Q was seen to let ACK rise before Q is within 10 % of its rail.

## Supplies

| Supply | Feeds | Range |
|---|---|---|
| VDD | the sequencer, always on, and through a header the periphery supply VDDP (decoders, precharge, write drivers, dummy column periphery, completion tree) | 1.62 to 1.98 V |
| VDDA | the 256 data cells and the 16 dummy cells, always on | as VDD |
| VDDS | the sense amplifiers, through a header of their own (VDDSP) | as VDD |
| VDDIO | input buffers, the power-down buffer, the ACK driver, and the Q NAND and driver at each sense amplifier's foot | as VDD |

- VDDA, VDDS and VDDIO are tied to VDD in use. They are separate pins so that the benches can split the
  energy by supply.
- Both headers are high-threshold PMOS, 320 um each, off while PD is high.

## Handshake

Every access is one four-phase handshake. RW, A and D are bundled data.

Read:

```
                |<0.5 ns->|
REQ   ____________________/-------------------------------\___________________
RW    xxxxxxxxxx<====================== 1, read ======================>xxxxxxx
A     xxxxxxxxxx<====================== address ======================>xxxxxxx
D     xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
ACK   ______________________________________/-------------------------\_______
Q     ------------------------------------<====== data =======>---------------
                         (1)               (2)           (3)         (4)
```

Write:

```
                |<0.5 ns->|
REQ   ____________________/-------------------------\_________________________
RW    xxxxxxxxxx<================== 0, write ===================>xxxxxxxxxxxxx
A     xxxxxxxxxx<=================== address ===================>xxxxxxxxxxxxx
D     xxxxxxxxxx<==================== data =====================>xxxxxxxxxxxxx
ACK   __________________________________/-----------------------\_____________
Q     ------------------------------------------------------------------------
                         (1)           (2)         (3)         (4)
```

1. REQ rises. Precharge turns off and the addressed word line and its dummy cell open.
2. ACK rises. In a read all 16 outputs are valid and Q holds the word. In a write the dummy cell has flipped.
3. REQ falls. The sense amplifiers return to the spacer, Q returns high, and precharge restores the
   bitlines and resets the dummy cell.
4. ACK falls once BLD and every segment of BLBD are restored and no completion is shown. The next access may
   start.

Bundled-data constraints:

- RW, A and D are stable from 0.5 ns before REQ rises until ACK falls. D is not used in a read.
- Q is valid from ACK rising until the return to zero. It is high outside reads, writes included, and low
  in power-down.
- REQ may be held high after ACK for as long as the environment likes. The read trigger holds sense enable
  and word-line-off, so Q stays valid and the word line stays closed.
- REQ falls only after ACK has risen, and rises again only after ACK has fallen.

## Power-down

Entry, PD high:

- PD turns off both headers, so VDDP and VDDSP sag, and clamps every word line low.
- ACK and Q are clamped low.
- The sequencer's READY latch is cleared, which resets the sequencer. A read under way is abandoned.
- The cells stay on VDDA and keep their contents. Entry is not timed.

Exit, PD low:

- VDDP returns and precharge restores the dummy bitlines.
- READY rises only once PD is low, BLD and every segment of BLBD are restored and the completion tree shows no
  completion. An access requested while PD is high, or before the dummy bitlines are restored, waits until
  then and is served normally. A read whose REQ was held through a PD pulse is made again.

| Corner | First read after power-up (ns) | Read held through a PD pulse, from PD fall (ns) | Read woken from sleep, from PD fall (ns) | Start-up faults |
|---|---|---|---|---|
| tt | 4.16 | 4.44 | 3.95 | 0 |
| ss_cold | 6.72 | 7.08 | 5.84 | 0 |
| ff_hot | 3.13 | 3.27 | 3.45 | 0 |
| sf_cold | 5.94 | 6.81 | 5.31 | 0 |
| fs_hot | 4.85 | 4.88 | 5.32 | 0 |

Startup bench, extracted core, CI. The first read is timed from REQ, the other two from PD falling. The
bench also stores a word, holds PD for 1 us and reads it back unchanged.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | RC |
|---|---|---|---|---|
| tt | tt | 1.8 | 25 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 125 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 125 | typical |

The RC column selects only the kit's resistor and capacitor models, which Seltide does not use.

In this kit sf is fast NMOS with slow PMOS and fs the reverse. A row is judged at every one of these
corners unless it names fewer.

The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C, so we also
ran the five crossings outside CI (Crossings run, extracted core, read SNM and write trip on the schematic
bitcell).

| Crossing | Process | VDD (V) | Temperature (C) | RC | Benches | Read REQ to ACK (ns) | Write REQ to ACK (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | high | pattern, read SNM, sense offset, thresholds, write trip | 4.53 | 3.54 |
| ff_cold | ff | 1.98 | -40 | low | pattern, read SNM, sense offset, thresholds, write trip | 2.15 | 1.57 |
| sf_hot | sf | 1.62 | 125 | typical | read SNM, sense offset, thresholds, write trip | not run | not run |
| fs_cold | fs | 1.62 | -40 | typical | read SNM, sense offset, thresholds, write trip | not run | not run |
| ff_hot_low | ff | 1.62 | 125 | low | read SNM, sense offset, thresholds, write trip | not run | not run |

- Every row of the specification that the locked corners judge holds at the crossings that ran it.
- Our own periphery supply droop row is missed at ff_cold, 5.22 % against at most 5 %, and is listed as
  pending. The closest specification figure is the write REQ to ACK at ss_hot, 3.54 ns against 4.0 ns.
- The startup and standby benches were not run at the crossings on these circuits.

## Figures

Rows of the specification, worst over the corners named:

| Row | Limit | Worst | At | Source | Run | Met |
|---|---|---|---|---|---|---|
| Pattern bit errors | 0 | 0 | every corner | extracted core | CI | yes |
| Q distance from its rail at ACK | at most 10 % | 0.006 % | ff_hot | extracted core | CI | yes |
| Read REQ to ACK | at most 5.0 ns | 4.56 ns | ss_cold | extracted core | CI | yes |
| Write REQ to ACK | at most 4.0 ns | 3.35 ns | ss_cold | extracted core | CI | yes |
| ACK after the last flip, least | at least 0 ns | 0.65 ns | ff_hot | extracted core | CI | yes |
| Bitline split at SAE, least | at least 120 mV | 1053 mV | fs_hot | extracted core | CI | yes |
| Read handshake energy, worst word (0x0000) | at most 5 pJ | 7.75 pJ | tt | extracted core | CI | no, pending |
| Sense offset sigma, 50 samples | at most 15 mV | 10.87 mV | tt | extracted core | CI | yes |
| Read SNM at 1.62 V, mean less 3 sigma, 50 samples | at least 100 mV | 372.4 mV | sf_cold | schematic | CI | yes |
| Start-up faults | 0 | 0 | every corner | extracted core | CI | yes |
| Standby current, PD high (stretch) | at most 20 uA | 4.23 uA | ff_hot | extracted core | CI | yes |
| Model against transistors, read REQ to ACK | at most 10 % | 1.65 % | sf_cold | model against extracted core | CI | yes |

Rows of our own:

| Row | Limit | Worst | At | Source | Run | Met |
|---|---|---|---|---|---|---|
| RDONE beyond its rails | at most 50 mV | 34.3 mV | ss_cold | extracted core | CI | yes |
| Periphery supply droop | at most 5 % | 4.68 % | ff_hot | extracted core | CI | yes |
| Q leaves its rail, SAE falls or the word line reopens, REQ held 50 us after a read | 0 | 0 | every corner | extracted core | CI | yes |
| Read-path split at SAE, mean less 3 sigma, 50 samples | at least 120 mV | 1451 mV | tt | extracted core | CI | yes |
| WDONE after the far dummy flip, 50 samples | at least 0 ns | 1.40 ns | ss_cold | extracted core | CI | yes |
| WDONE after the far dummy flip, nominal | at least 0 ns | 0.79 ns | ff_hot | extracted core | CI | yes |
| Early WDONE, SAE in writes, ACK before SAE, WDONE with no flip | 0 | 0 | every corner | extracted core | CI | yes |
| Static write trip point, mean less 3 sigma, 50 samples | at least 0.2 V | 0.454 V | fs_hot | schematic | CI | yes |
| Sense offset sigma of the amplifier alone, 50 samples | at most 15 mV | 10.87 mV | tt | extracted core | CI | yes |
| Model's read REQ to ACK, row 0 reading 0x0000 | at most 5.0 ns | 4.61 ns | ss_cold | model | CI | yes |

One row is not met. Read energy is 7.75 pJ against 5 pJ. The 16 Q pins take 1.13 pJ, each amplifier with
its foot about 146 fJ from the sense supply and 100 fJ from VDDIO, and the dummy segments, extracted at about
12 fF against 18 fF on a data bitline, let the data bitlines swing about 1.4 V (Design failures, Read energy
over the limit on the worst word). It is pending after three recorded attempts of the rebuilt read path.

Per corner, pattern bench, extracted core, CI:

| Corner | Read REQ to ACK (ns) | Write REQ to ACK (ns) | Flip margin (ns) | Split at SAE (mV) | Read energy (pJ) | VDDP droop (%) |
|---|---|---|---|---|---|---|
| tt | 3.05 | 2.29 | 0.87 | 1488 | 7.75 | 2.19 |
| ss_cold | 4.57 | 3.35 | 1.33 | 1485 | 6.16 | 1.83 |
| ff_hot | 2.46 | 1.86 | 0.65 | 1461 | 10.04 | 4.68 |
| sf_cold | 4.14 | 2.88 | 1.06 | 1565 | 6.08 | 1.88 |
| fs_hot | 3.80 | 2.98 | 1.16 | 1053 | 6.37 | 2.19 |

Return to zero and cycle time, pattern bench, extracted core, CI. The return to zero runs from REQ's fall to
ACK's fall, the cycle from REQ's rise to ACK's fall, each the worst over the reads or the writes:

| Corner | Read return to zero (ns) | Read cycle (ns) | Write return to zero (ns) | Write cycle (ns) |
|---|---|---|---|---|
| tt | 2.94 | 6.12 | 1.17 | 3.59 |
| ss_cold | 4.67 | 9.42 | 1.77 | 5.32 |
| ff_hot | 2.20 | 4.77 | 0.94 | 2.91 |
| sf_cold | 4.23 | 8.56 | 1.56 | 4.63 |
| fs_hot | 3.50 | 7.44 | 1.68 | 4.79 |

A master that answers each ACK edge at once therefore sees a read cycle of at most 9.4 ns and a write cycle of
at most 5.3 ns, both at ss_cold. The master's own answer time adds to each.

- Read energy is judged at tt alone. There the worst read splits into 3.80 pJ from the core supply, 2.26 pJ
  from the sense amplifiers, 1.68 pJ from io and 0.01 pJ from the array.
- A write held 50 us draws 0.09 uA from the sense supply at ff_hot, as idle, and 18.3 uA in all against
  7.3 uA idle (hold bench, extracted core, CI). The difference is the restore check on the written segment.

## Model

The model bench (`model` in signoff/seltide.toml, described in Seltide, section Model) runs its own block
benches at each corner with the extracted core, and at ss_cold as well for the delay chain, then writes and
reads row 0 with 0x0000 on the whole macro. Every figure below is from its run in CI. The model's figures are
model, the whole macro's are extracted core.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read REQ to ACK, model (ns) | 3.04 | 4.61 | 2.41 | 4.19 | 3.75 |
| Read REQ to ACK, whole macro (ns) | 3.03 | 4.54 | 2.44 | 4.13 | 3.76 |
| Model error, at most 10 % (%) | 0.37 | 1.38 | 1.29 | 1.65 | 0.35 |
| Write REQ to ACK, model (ns) | 2.21 | 3.26 | 1.78 | 2.79 | 2.90 |
| Write REQ to ACK, whole macro (ns) | 2.27 | 3.33 | 1.85 | 2.86 | 2.97 |
| Input and sequencer (ns) | 0.469 | 0.708 | 0.375 | 0.620 | 0.576 |
| Row driver, through OFF and the drivers' supply (ns) | 0.329 | 0.500 | 0.257 | 0.470 | 0.368 |
| Dummy discharge of the segment to the trigger threshold, from C dV/dt = -I (ns) | 0.235 | 0.346 | 0.154 | 0.322 | 0.221 |
| Trigger to SAE (ns) | 0.641 | 0.924 | 0.555 | 0.826 | 0.819 |
| Sense to the column's DONE (ns) | 0.811 | 1.212 | 0.648 | 1.053 | 1.101 |
| Completion tree (ns) | 0.430 | 0.713 | 0.331 | 0.722 | 0.510 |
| ACK driver (ns) | 0.126 | 0.203 | 0.093 | 0.180 | 0.152 |
| Trigger threshold on a segment (V) | 1.191 | 0.968 | 1.539 | 0.864 | 1.341 |
| Data bitline and segment capacitance (fF) | 19.1, 10.3 | 19.7, 10.5 | 18.6, 10.3 | 18.5, 10.3 | 20.1, 10.6 |
| Cell read current at VDD (uA) | 51.7 | 43.3 | 56.1 | 54.9 | 27.8 |
| Split at SAE, model (mV) | 1475 | 1460 | 1463 | 1517 | 1079 |
| Timing margin, the model's split less three offset sigmas (mV) | 1435 | 1425 | 1415 | 1481 | 1041 |
| Split at SAE, read-path samples, mean and sigma (mV) | 1500, 17.4 | 1495, 15.0 | 1471, 17.1 | 1572, 10.8 | 1072, 20.0 |
| Sense offset sigma, 10 samples (mV) | 13.3 | 11.8 | 15.8 | 12.1 | 12.7 |
| Read failure of a word, far row 0 (log10) | -982 | -1274 | -856 | -1905 | -451 |
| Read failure of a word, near row 15 (log10) | -986 | -1278 | -857 | -1911 | -451 |
| Read failure of the whole array (log10) | -982 | -1273 | -855 | -1905 | -450 |
| Delay chain read REQ to ACK (ns) | 2.23 | 3.44 | 1.74 | 3.07 | 2.82 |
| Delay chain split at SAE (mV) | 43.8 | 35.4 | 44.2 | 14.2 | 48.9 |
| Delay chain timing margin (mV) | 3.9 | 0.0 | -3.3 | -22.0 | 10.8 |
| Delay chain read failure of a bit (log10) | -3.29 | -2.86 | -2.58 | -0.92 | -4.20 |
| Delay chain read failure of the array (log10) | -0.91 | -0.52 | -0.31 | 0.00 | -1.79 |
| Seltide's read time over the chain's | 1.36 | 1.34 | 1.38 | 1.36 | 1.33 |

- The model's read REQ to ACK lies within 1.7 % of the whole macro's at every corner, against the 10 % that
  the specification allows. Its write lies within 4 %. Six of its seven stages are still measured on blocks
  of the macro itself, so the row says little of the model's equations (Design review, B3).
- A read fails when the split at SAE and the amplifier's offset sum below zero. With a split of 1.05 to 1.5 V
  against at most 20 mV of split sigma and 16 mV of offset sigma, no corner comes near. The far and near rows
  differ only by their segments and word-line drivers, since the netlists lump each bitline and word line.
- The delay chain is sized at ss_cold for a split of three offset sigmas (35 mV), which takes 5.4 gate delays
  of a fan-out-of-four inverter from WLEN. It reads 1.33 to 1.38 times as fast as Seltide, since Seltide waits
  for the dummy segment and then lets the data bitline swing (the cost shows in the read energy row). But the
  chain's margin follows the gates, not the cells. At sf_cold it leaves 14 mV and a bit reads wrongly about
  once in eight reads, and at ff_hot its margin is negative.
- The offset sigma of 10 samples (11.8 to 15.8 mV) scatters around the 10.87 mV of the 50-sample row, as
  10 samples allow. The model's failure figures use its own.

## Planted faults

| Fault | Configuration | Must fail | Result |
|---|---|---|---|
| The left latch NMOS of the sense amplifier drawn 0.64 um wide, not 0.84 um | sense_amp | LVS | refused by LVS (CI) |
| The write-done line drawn and netlisted with no precharge device | dummy_column | write_done_after_flip, WDONE after the far dummy cell has flipped | caught at all three corners: the early WDONE ends the write before the dummy flips, so no figure comes out (CI) |
| The SAE driver's PMOS drawn and netlisted 1.0 um wide, not 4.0 um | seltide | model_read_req_to_ack, the model's read REQ to ACK within 5.0 ns | caught, the model's read 5.77 ns at ss_cold and 5.30 ns at sf_cold, 2.89 to 5.77 ns over the corners (CI) |

Seltide has no synthesized logic, since the sequencer and the completion tree are transistor circuits, so
it has no logic fault and no OpenROAD flow.

## Plots

`make plots` draws three small plots into this folder from the last sign-off run of the whole macro. Those
below are from the CI run. `make layout-png` draws the drawn core from its GDS.

Read and write REQ to ACK at each corner, beside the model's and the delay chain's read time:

![REQ to ACK by corner](timing.png)

The worst read at tt by supply, against the limit:

![Read energy](energy.png)

The bitline split at SAE of the read-path mismatch samples at tt and ss_cold, against the sense offset
samples at tt, in mV:

![Split against offset](split_offset.png)

The drawn core, the dummy column and the sense amplifier:

![Dummy column](dummy_column.png)

![Sense amplifier](sense_amp.png)
