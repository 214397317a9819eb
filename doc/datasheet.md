# Seltide datasheet

Seltide is a 16-word by 16-bit static RAM macro for sky130 with a four-phase REQ/ACK interface and no clock.
A dummy column of one cell per row is accessed with the addressed row and times each access. A read ends
when all 16 sense outputs are valid dual-rail pairs, a write when the dummy cell has flipped. Every block is
a transistor netlist on the kit's 1.8 V devices, and the dummy column and the sense amplifier are also drawn.

## Runs and sources

Each figure below names the run that made it and its source.

| Run | What it is |
|---|---|
| CI | `.ci/run` on a fresh clone of commit c9e3e0c, the whole sign-off of every configuration, with the model bench and the three planted faults |
| Crossings | `make corners` at the corner crossings outside CI on commit c42fd0f, whose circuits are those of c9e3e0c (Corner crossings) |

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
| tt | 4.04 | 4.26 | 3.44 | 0 |
| ss_cold | 7.12 | 8.64 | 5.25 | 0 |
| ff_hot | 2.79 | 3.00 | 3.20 | 0 |
| sf_cold | 6.37 | 8.18 | 4.69 | 0 |
| fs_hot | 4.95 | 5.23 | 5.15 | 0 |

Startup bench, extracted core, CI. The first read is timed from REQ, the other two from PD falling. The
bench also stores a word, holds PD for 3 us and reads it back unchanged.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | RC |
|---|---|---|---|---|
| tt | tt | 1.8 | 25 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 125 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 125 | typical |

In this kit sf is fast NMOS with slow PMOS and fs the reverse. A row is judged at every one of these
corners unless it names fewer.

The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C, so we also
ran five crossings outside CI (Crossings run, extracted core, read SNM on the schematic bitcell).

| Crossing | Process | VDD (V) | Temperature (C) | RC | Benches | Read REQ to ACK (ns) | Write REQ to ACK (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | high | pattern, startup, read SNM, sense offset, thresholds | 3.91 | 1.94 |
| ff_cold | ff | 1.98 | -40 | low | pattern, startup, read SNM, sense offset, thresholds | 1.91 | 0.94 |
| sf_hot | sf | 1.62 | 125 | typical | read SNM, sense offset, thresholds | not run | not run |
| fs_cold | fs | 1.62 | -40 | typical | pattern, startup, read SNM, sense offset, thresholds | 3.25 | 1.63 |
| ff_hot_low | ff | 1.62 | 125 | low | pattern, startup, read SNM, sense offset, thresholds | 2.76 | 1.36 |

- Every row that the locked corners judge holds at the crossings.
- The closest figures are the periphery supply droop at ff_cold, 4.60 % against at most 5 %, the least read
  SNM, 272.8 mV at sf_hot, and the largest offset sigma, 10.6 mV at ss_hot.
- Standby current was not run at the crossings.

## Figures

Rows of the specification, worst over the corners named:

| Row | Limit | Worst | At | Source | Run | Met |
|---|---|---|---|---|---|---|
| Pattern bit errors | 0 | 0 | every corner | extracted core | CI | yes |
| Q distance from its rail at ACK | at most 10 % | 0.0014 % | fs_hot | extracted core | CI | yes |
| Read REQ to ACK | at most 5.0 ns | 4.18 ns | ss_cold | extracted core | CI | yes |
| Write REQ to ACK | at most 4.0 ns | 1.99 ns | ss_cold | extracted core | CI | yes |
| ACK after the last flip, least | at least 0 ns | 0.36 ns | ff_hot | extracted core | CI | yes |
| Bitline split at SAE, least | at least 120 mV | 1492 mV | fs_hot | extracted core | CI | yes |
| Read handshake energy, worst word (0x0000) | at most 5 pJ | 10.09 pJ | tt | extracted core | CI | no, pending |
| Sense offset sigma, 50 samples | at most 15 mV | 10.3 mV | tt | extracted core | CI | yes |
| Read SNM at 1.62 V, mean less 3 sigma, 50 samples | at least 100 mV | 296.5 mV | sf_cold | schematic | CI | yes |
| Start-up faults | 0 | 0 | every corner | extracted core | CI | yes |
| Standby current, PD high (stretch) | at most 20 uA | 8.69 uA | ff_hot | extracted core | CI | yes |
| Model against transistors, read REQ to ACK | at most 10 % | 1.41 % | ss_cold | model against extracted core | CI | yes |

Rows of our own, from the Design review:

| Row | Limit | Worst | At | Source | Run | Met |
|---|---|---|---|---|---|---|
| RDONE beyond its rails | at most 50 mV | 35.6 mV | ss_cold | extracted core | CI | yes |
| Periphery supply droop | at most 5 % | 4.07 % | ff_hot | extracted core | CI | yes |
| Q leaves its rail, SAE falls or the word line reopens, REQ held 50 us after a read | 0 | 0 | every corner | extracted core | CI | yes |
| Read-path split at SAE, mean less 3 sigma, 50 samples | at least 120 mV | 1600 mV | ss_cold | extracted core | CI | yes |
| WDONE after the far dummy flip, 50 samples | at least 0 ns | 0.61 ns | ss_cold | extracted core | CI | yes |
| WDONE after the far dummy flip, nominal | at least 0 ns | 0.31 ns | ff_hot | extracted core | CI | yes |
| Early WDONE, SAE in writes, ACK before SAE, WDONE with no flip | 0 | 0 | every corner | extracted core | CI | yes |
| Sense offset sigma of the amplifier alone, 50 samples | at most 15 mV | 10.3 mV | tt | extracted core | CI | yes |
| Model's read REQ to ACK, row 0 reading 0x0000 | at most 5.0 ns | 4.24 ns | ss_cold | model | CI | yes |

One row is not met. Read energy is 10.09 pJ against 5 pJ, because every read bitline still swings fully and
the drawn amplifier, not yet folded to a column pitch, adds about 3 pJ of wiring (Design failures, Read
energy over the limit on the worst word). It is pending after three recorded attempts.

Per corner, pattern bench, extracted core, CI:

| Corner | Read REQ to ACK (ns) | Write REQ to ACK (ns) | Flip margin (ns) | Split at SAE (mV) | Read energy (pJ) | VDDP droop (%) |
|---|---|---|---|---|---|---|
| tt | 2.67 | 1.31 | 0.48 | 1760 | 10.09 | 1.86 |
| ss_cold | 4.18 | 1.99 | 0.78 | 1599 | 8.01 | 1.51 |
| ff_hot | 2.07 | 1.03 | 0.36 | 1898 | 13.32 | 4.07 |
| sf_cold | 3.73 | 1.73 | 0.69 | 1600 | 7.84 | 1.58 |
| fs_hot | 3.30 | 1.70 | 0.61 | 1492 | 8.67 | 2.00 |

- Read energy is judged at tt alone. There the worst read splits into 5.50 pJ from the core supply, 2.71 pJ
  from the sense amplifiers and 1.88 pJ from io.
- A write held 50 us draws 21.6 uA against 22.2 uA idle at ff_hot, and 7.46 uA against 7.12 uA at fs_hot
  (hold bench, extracted core, CI).

## Model

The model bench (`model` in signoff/seltide.toml, described in Seltide, section Model) runs its own block
benches at each corner with the extracted core, and at ss_cold as well for the delay chain, then writes and
reads row 0 with 0x0000 on the whole macro. Every figure below is from its run in CI. The model's figures are
model, the whole macro's are extracted core.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read REQ to ACK, model (ns) | 2.66 | 4.24 | 2.06 | 3.77 | 3.29 |
| Read REQ to ACK, whole macro (ns) | 2.67 | 4.18 | 2.07 | 3.73 | 3.30 |
| Model error, at most 10 % (%) | 0.18 | 1.41 | 0.49 | 0.94 | 0.21 |
| Write REQ to ACK, model (ns) | 1.30 | 1.94 | 1.02 | 1.65 | 1.68 |
| Write REQ to ACK, whole macro (ns) | 1.30 | 1.99 | 1.03 | 1.72 | 1.70 |
| Input and sequencer (ns) | 0.460 | 0.672 | 0.376 | 0.585 | 0.567 |
| Row driver (ns) | 0.153 | 0.233 | 0.120 | 0.202 | 0.195 |
| Dummy discharge to the trigger threshold, from C dV/dt = -I (ns) | 0.170 | 0.272 | 0.113 | 0.206 | 0.186 |
| Trigger to SAE (ns) | 0.609 | 0.864 | 0.522 | 0.782 | 0.771 |
| Sense and rails (ns) | 0.630 | 1.127 | 0.427 | 0.958 | 0.792 |
| Completion tree (ns) | 0.516 | 0.871 | 0.407 | 0.861 | 0.630 |
| ACK driver (ns) | 0.122 | 0.196 | 0.091 | 0.175 | 0.147 |
| Trigger threshold on BLBD (V) | 1.165 | 0.942 | 1.443 | 0.873 | 1.270 |
| Data and dummy bitline capacitance (fF) | 28.3, 25.4 | 25.7, 26.2 | 29.0, 24.8 | 24.0, 24.8 | 29.6, 26.5 |
| Cell read current at VDD (uA) | 130.9 | 93.5 | 163.3 | 134.3 | 71.8 |
| Split at SAE, model (mV) | 1783 | 1619 | 1916 | 1620 | 1498 |
| Timing margin, the model's split less three offset sigmas (mV) | 1745 | 1581 | 1879 | 1583 | 1460 |
| Split at SAE, read-path samples, mean and sigma (mV) | 1750, 6.4 | 1604, 2.1 | 1863, 11.6 | 1609, 1.5 | 1448, 38.7 |
| Sense offset sigma, 10 samples (mV) | 12.6 | 12.6 | 12.4 | 12.4 | 12.6 |
| Read failure of a word, far row 0 (log10) | -3433 | -3469 | -2761 | -3676 | -295 |
| Read failure of a word, near row 15 (log10) | -3433 | -3469 | -2761 | -3676 | -295 |
| Read failure of the whole array (log10) | -3432 | -3468 | -2760 | -3674 | -294 |
| Delay chain read REQ to ACK (ns) | 1.92 | 3.15 | 1.44 | 2.82 | 2.37 |
| Delay chain split at SAE (mV) | 49.8 | 37.9 | 54.1 | 48.6 | 18.0 |
| Delay chain timing margin (mV) | 11.9 | 0.0 | 16.9 | 11.5 | -19.8 |
| Delay chain read failure of a bit (log10) | -4.07 | -2.68 | -4.84 | -4.02 | -1.10 |
| Delay chain read failure of the array (log10) | -1.66 | -0.38 | -2.43 | -1.61 | -0.00 |
| Seltide's read time over the chain's | 1.39 | 1.34 | 1.43 | 1.34 | 1.39 |

- The model's read REQ to ACK lies within 1.5 % of the whole macro's at every corner, against the 10 % that
  the specification allows. Its write lies within 4 %.
- A read fails when the split at SAE and the amplifier's offset sum below zero. With a split of 1.5 to 1.9 V
  against at most 40 mV of split sigma and 13 mV of offset sigma, no corner comes near. fs_hot, whose
  read-path split varies most, is still below 10^-290 for the whole array. Every address lies between the far
  and near rows, which agree because the netlists lump each bitline and word line.
- The delay chain is sized at ss_cold for a split of three offset sigmas (38 mV), which takes 2.6 gate delays
  of a fan-out-of-four inverter from WLEN. It reads 1.34 to 1.43 times as fast as Seltide, since Seltide waits
  for the dummy bitline and then lets the data bitline swing fully (the cost shows in the read energy row).
  But the chain's margin follows the gates, not the cells. At fs_hot, with slow NMOS cells and fast PMOS, it
  leaves 18 mV, and the array would read wrongly almost surely. Even at its own corner, ss_cold, a bit reads
  wrongly once in 480 reads and a word once in 30. Seltide's ratio at tt is 1.39 and at ff_hot 1.43.
- The offset sigma of 10 samples (12.4 to 12.6 mV) is above the 10.3 mV of the 50-sample row, as 10 samples
  allow. The model's failure figures use its own.

## Planted faults

| Fault | Configuration | Must fail | Result |
|---|---|---|---|
| The left latch NMOS of the sense amplifier drawn 0.84 um wide, not 1.0 um | sense_amp | LVS | refused by LVS (CI) |
| The write-done line drawn and netlisted with no precharge device | dummy_column | write_done_after_flip, WDONE after the far dummy cell has flipped | caught at all three corners, WDONE 61 to 65 ps before the flip (CI) |
| The SAE driver's PMOS drawn and netlisted 1.0 um wide, not 4.0 um | seltide | model_read_req_to_ack, the model's read REQ to ACK within 5.0 ns | caught, the model's read 6.01 ns at ss_cold and 5.46 ns at sf_cold, 2.58 to 6.01 ns over the corners (CI). The whole macro's read moves with it, 5.99 ns at ss_cold |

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
