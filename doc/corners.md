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
configuration there. `make corners` runs `scripts/crossings.py`, which repeats every run below, two at a
time, and prints the results tables. A whole `make corners` takes about an hour of wall time on 8 cores and
was not run in one piece. The runs that were made are named in each section.

| Bench | Figure | Corners | Mismatch samples |
|---|---|---|---|
| pattern | read and write REQ to ACK, bit errors, bitline split, flip margin, read energy, RDONE and VDDP | ss_hot, ff_cold, fs_cold, ff_hot_low | none |
| read_snm | read static noise margin at 1.62 V, mean less three sigma | the five crossings | 50 |
| sense_offset | sense amplifier input offset, sigma | the five crossings | 50 |
| thresholds | read trigger and write-done thresholds of the dummy column | the five crossings and the five locked corners | none |

## Whole macro at the crossings

The pattern bench (68 handshakes in four processes, the dummy column and the sense amplifier extracted from
their layout) ran at two crossings through `signoff sim benches/crossings.toml pattern --corner C`, the run
that `make corners` makes for each pattern crossing. Figures are from the extracted core.

| Corner | Read REQ to ACK (ns) | Write REQ to ACK (ns) | Bit errors | Split at SAE (mV) | Flip margin (ns) | Read energy (pJ) | RDONE beyond the rails (mV) | Periphery supply droop (%) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 3.92 | 1.94 | 0 | 1551 | 0.73 | 8.39 | 25.4 | 1.69 |
| ff_hot_low | 2.77 | 1.36 | 0 | 1560 | 0.47 | 8.60 | 19.2 | 4.16 |

- Every row that the locked corners judge holds at both crossings. Read energy is listed for reference, the
  row itself is judged at tt alone.
- ss_hot reads faster than ss_cold (3.92 against 4.18 ns in CI) and writes about as fast (1.94 against
  1.99 ns). ff_hot_low, where the first cut's periphery supply drooped 13 %, now stays within 4.16 % of VDD.

## Block benches of the first cut

| Corner | Process | VDD (V) | Temperature (C) | Read SNM at 1.62 V, mean less 3 sigma (mV) | Sense offset sigma (mV) | Read trigger threshold (V) | BLBD drop to the trigger (V) | Write-done threshold (V) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 25 | not run | not run | 1.216 | 0.584 | 0.879 |
| ss_cold | ss | 1.62 | -40 | not run | not run | 0.971 | 0.649 | 0.763 |
| ff_hot | ff | 1.98 | 125 | not run | not run | 1.502 | 0.478 | 0.994 |
| sf_cold | sf | 1.62 | -40 | not run | not run | 0.913 | 0.707 | 0.664 |
| fs_hot | fs | 1.62 | 125 | not run | not run | 1.314 | 0.306 | 0.953 |
| ss_hot | ss | 1.62 | 125 | 345.1 (met on the schematic) | 6.8 (met on the schematic) | 1.150 | 0.470 | 0.860 |
| ff_cold | ff | 1.98 | -40 | 340.5 (met on the schematic) | 6.3 (met on the schematic) | 1.309 | 0.671 | 0.912 |
| sf_hot | sf | 1.62 | 125 | 272.8 (met on the schematic) | 6.6 (met on the schematic) | 1.088 | 0.532 | 0.759 |
| fs_cold | fs | 1.62 | -40 | 388.4 (met on the schematic) | 6.1 (met on the schematic) | 1.133 | 0.487 | 0.867 |
| ff_hot_low | ff | 1.62 | 125 | 311.1 (met on the schematic) | 6.7 (met on the schematic) | 1.248 | 0.372 | 0.851 |

- Both rows hold at every crossing. The least read SNM is 272.8 mV at sf_hot, against at least 100 mV.
  The largest offset sigma is 6.8 mV at ss_hot, against at most 15 mV.
- The BLBD drop to the trigger is VDD less the trigger threshold, the swing of the dummy bitline before SAE.
  At the crossings it runs from 0.372 V at ff_hot_low to 0.671 V at ff_cold. That is inside the 0.306 V
  (fs_hot) to 0.707 V (sf_cold) of the locked corners, where the pattern bench judges the bitline split.
- The write-done thresholds at the crossings, 0.759 to 0.912 V, also lie inside those of the locked
  corners, 0.664 to 0.994 V.
- No sense_offset sample had both rails low. The deepest sag of both rails was 714 mV at fs_cold, against
  half supply at 810 mV. It came from sample 43, whose offset of 0.37 mV lies next to the 0 mV split the
  bench tries. No other sample sagged by more than 354 mV.

The table above is from the first cut, before the sense amplifier, the read trigger and the word-line-off
path were changed and before the core was drawn. The bitcell of the read SNM rows is unchanged. The sense
offset and the trigger threshold at the crossings have not been run again on the present circuit, and are
listed in signoff/pending as part of `crossings-pattern`.

## Thresholds bench

`benches/thresholds.sp` holds one dummy column with read enabled, reset held, and precharge and write off.
The bench forces BLBD and the write-done line.

- The read trigger threshold is the BLBD voltage at which TRIGGER crosses half supply, with the write-done
  line high.
- The write-done threshold is the line voltage at which DET crosses half supply, with BLBD high.

Writes end on the write-done line and no longer compare BLBD with a threshold, so the bench measures no
BLBD level for writes.

Under the sign-off's ngspice settings Newton fails at most sweep points of this column. gmin stepping once
returned a false point there, a trigger 0.3 V low at ss_cold. The bench turns gmin stepping off and lets
source stepping solve each point. Each threshold comes from a sweep in 20 mV steps and then one in 0.5 mV
steps around its crossing. A sweep that crosses half supply other than once voids the figure.

## Not run

- The pattern bench at fs_cold and ff_cold.
- The sense_offset and thresholds benches at the crossings on the present circuit, and the startup and
  standby benches at the crossings.
- The thresholds are taken on nominal devices, without mismatch samples.
