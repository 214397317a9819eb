# Corner crossings

Each locked corner pairs one process corner with one supply and one temperature. The specification allows
any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C, so we also run the shortest block
benches at the five crossings that the locked corners leave out.

| Corner | Process | VDD (V) | Temperature (C) | Case |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | slow devices, hot |
| ff_cold | ff | 1.98 | -40 | fast devices, cold, high supply |
| sf_hot | sf | 1.62 | 125 | fast NMOS with slow PMOS, hot |
| fs_cold | fs | 1.62 | -40 | slow NMOS with fast PMOS, cold |
| ff_hot_low | ff | 1.62 | 125 | fast devices, hot, low supply |

In this kit's model library sf is fast NMOS with slow PMOS and fs the reverse. A 1 um device at L 0.15
and 1.8 V draws 8% more NMOS current and 13% less PMOS current at sf than at tt.

## Runs

Every run goes through `signoff sim` with the configuration `benches/crossings.toml`. It includes the locked
limits, adds the five crossings and simulates the dummy column and the sense amplifier from their extracted
layouts, as signoff/seltide.toml does. It is kept out of `signoff/` because CI signs off every
configuration there. `make corners` runs `scripts/crossings.py`, which repeats every run below, three at a
time, and prints the results tables.

| Bench | Figure | Corners | Mismatch samples |
|---|---|---|---|
| pattern | read and write REQ to ACK, bit errors, bitline split, flip margin, read energy, RDONE and VDDP | ss_hot, ff_cold, fs_cold, ff_hot_low | none |
| startup | wrong bits, early and missing ACKs across power-up and power-down | ss_hot, ff_cold, fs_cold, ff_hot_low | none |
| read_snm | read static noise margin at 1.62 V, mean less three sigma | the five crossings | 50 |
| sense_offset | sense amplifier input offset, sigma | the five crossings | 50 |
| thresholds | read trigger and write-done thresholds of the dummy column | the five crossings and the five locked corners | none |

The figures below are from one `make corners` on the present circuit, started while the startup runs at
the locked corners shared the machine. It ran every pattern, read_snm, sense_offset and thresholds run and
then stopped, because `signoff sim` exits with 1 whenever a row is missed, as read_energy is at every
corner, and the script took that for a failed run. The script now keeps a run that finished with a missed
row. The thresholds bench was then changed (below) and run again at its ten corners, and the startup runs
were added and made one by one with the script's own command. The tables were printed by the script's
table functions from the logs of those runs. All figures come from the extracted dummy column and sense
amplifier with every other block on its schematic.

## Whole macro at the crossings

| Corner | Process | VDD (V) | Temperature (C) | Read REQ to ACK (ns) | Write REQ to ACK (ns) | Bit errors | Bitline split at SAE (mV) | Flip margin (ns) | Read energy (pJ) | RDONE beyond the rails (mV) | Periphery supply droop (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | 3.91 | 1.94 | 0 | 1549 | 0.73 | 8.36 | 25.5 | 1.69 |
| ff_cold | ff | 1.98 | -40 | 1.91 | 0.94 | 0 | 1944 | 0.34 | 12.09 | 22.2 | 4.60 |
| fs_cold | fs | 1.62 | -40 | 3.25 | 1.63 | 0 | 1590 | 0.62 | 8.09 | 38.4 | 1.75 |
| ff_hot_low | ff | 1.62 | 125 | 2.76 | 1.36 | 0 | 1560 | 0.47 | 8.56 | 19.1 | 4.16 |

| Corner | Process | VDD (V) | Temperature (C) | Start-up errors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | 0 (met on the schematic) |
| ff_cold | ff | 1.98 | -40 | 0 (met on the schematic) |
| fs_cold | fs | 1.62 | -40 | 0 (met on the schematic) |
| ff_hot_low | ff | 1.62 | 125 | 0 (met on the schematic) |

The startup bench gave no wrong bit and no early or missing ACK at these four crossings. At ff_hot_low the
periphery supply had leaked to 25 mV by the end of the 3 us sleep, and the read held through the release
waited for it and was acknowledged 4.37 ns after PD fell.

- Every row that the locked corners judge holds at the four crossings. Read energy is listed for
  reference, the row itself is judged at tt alone.
- The closest figures are the periphery supply droop at ff_cold, 4.60 % against at most 5 %, and the flip
  margin at ff_cold, 0.34 ns.
- ss_hot reads faster than ss_cold and writes about as fast.

## Block benches

| Corner | Process | VDD (V) | Temperature (C) | Read SNM at 1.62 V, mean less 3 sigma (mV) | Sense offset sigma (mV) | Read trigger threshold (V) | BLBD drop to the trigger (V) | Write-done threshold (V) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 25 | not run | not run | 1.165 | 0.635 | 0.879 |
| ss_cold | ss | 1.62 | -40 | not run | not run | 0.942 | 0.678 | 0.763 |
| ff_hot | ff | 1.98 | 125 | not run | not run | 1.443 | 0.537 | 0.994 |
| sf_cold | sf | 1.62 | -40 | not run | not run | 0.873 | 0.747 | 0.664 |
| fs_hot | fs | 1.62 | 125 | not run | not run | 1.270 | 0.350 | 0.953 |
| ss_hot | ss | 1.62 | 125 | 345.1 (met on the schematic) | 10.6 (met) | 1.114 | 0.506 | 0.860 |
| ff_cold | ff | 1.98 | -40 | 340.5 (met on the schematic) | 10.3 (met) | 1.247 | 0.733 | 0.912 |
| sf_hot | sf | 1.62 | 125 | 272.8 (met on the schematic) | 10.4 (met) | 1.043 | 0.577 | 0.759 |
| fs_cold | fs | 1.62 | -40 | 388.4 (met on the schematic) | 10.2 (met) | 1.094 | 0.526 | 0.867 |
| ff_hot_low | ff | 1.62 | 125 | 311.1 (met on the schematic) | 10.2 (met) | 1.196 | 0.424 | 0.851 |

- Both rows hold at every crossing. The least read SNM is 272.8 mV at sf_hot, against at least 100 mV.
  The largest offset sigma is 10.6 mV at ss_hot (extracted amplifier), against at most 15 mV. The locked
  corners' read SNM and offset rows are judged in CI.
- The BLBD drop to the trigger is VDD less the trigger threshold, the swing of the dummy bitline before SAE.
  At the crossings it runs from 0.424 V at ff_hot_low to 0.733 V at ff_cold. The locked corners span
  0.350 V (fs_hot) to 0.747 V (sf_cold), and the pattern bench judges the bitline split there.
- The write-done thresholds at the crossings, 0.759 to 0.912 V, lie inside those of the locked corners,
  0.664 to 0.994 V.
- No sense_offset sample had both rails low. Samples whose offset lies next to the 0 mV split the bench
  tries resolve slowly, and both rails sag meanwhile. The deepest sag was 805.7 mV at ff_hot_low, against
  half supply at 810 mV, and 938.2 mV at ff_cold, against 990 mV. This is a margin of the bench's balanced
  case only. A read presents a split of at least 1.49 V at every corner in the pattern bench.

## Thresholds bench

`benches/thresholds.sp` holds one dummy column with word lines low, reset held, and precharge and write off.
The bench forces BLBD, RDENB and the write-done line.

- The read trigger threshold is the BLBD voltage at which TRIGGER crosses half supply. The trigger is a
  latch, and with BLBD high and RDENB low both its states are stable. The first version swept BLBD in DC
  from a cleared trigger, but at ff_cold every point fell back to source stepping, which landed in the set
  state, and no threshold came out. The bench now clears the trigger with RDENB, arms it, and lets BLBD
  fall at about 1 V per us in a transient. TRIGGER must rise once and only after BLBD has started to fall.
  At tt this reads 1.165 V against 1.171 V from the DC sweep.
- The write-done threshold is the line voltage at which DET crosses half supply, with BLBD high. DET is a
  plain inverter, so it is still found in DC, by a sweep in 20 mV steps and then one in 0.5 mV steps
  around its crossing, with gmin stepping off. A sweep that crosses half supply other than once voids the
  figure.

## Not run

- The standby bench at the crossings.
- The thresholds are taken on nominal devices, without mismatch samples.
