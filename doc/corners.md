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
configuration there. `make corners` runs `scripts/crossings.py`, which repeats the runs below, three at a
time, and prints the results tables.

The figures below come from single `signoff sim` runs on the circuits of commit 7cf7921, with the same
settings as `make corners`, made one by one outside CI. We ran the whole-macro pattern bench at ss_hot and
ff_cold, the two crossings that the read path's revision names, and the block benches at all five crossings.
The pattern at fs_cold and ff_hot_low and the startup bench at the crossings were not run on these circuits.

| Bench | Figure | Corners | Mismatch samples |
|---|---|---|---|
| pattern | read and write REQ to ACK, bit errors, bitline split, flip margin, read energy, RDONE and VDDP | ss_hot, ff_cold | none |
| read_snm | read static noise margin at 1.62 V, mean less three sigma | the five crossings | 50 |
| sense_offset | sense amplifier input offset, sigma | the five crossings | 50 |
| thresholds | segment trigger and write-done thresholds of the dummy column | the five crossings | none |
| write_trip | static write trip point of a data cell | the five crossings | none |

## Whole macro at the crossings

| Corner | Process | VDD (V) | Temperature (C) | Read REQ to ACK (ns) | Write REQ to ACK (ns) | Bit errors | Bitline split at SAE (mV) | Flip margin (ns) | Read energy (pJ) | RDONE beyond the rails (mV) | Periphery supply droop (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | 4.53 | 3.54 | 0 | 1177 | 1.45 | 6.27 | 26.0 | 2.03 |
| ff_cold | ff | 1.98 | -40 | 2.15 | 1.57 | 0 | 1781 | 0.57 | 9.51 | 28.7 | 5.22 |

- Every row of the specification that the locked corners judge holds at both crossings. Read energy is listed
  for reference, the row itself is judged at tt alone.
- Our own row on the periphery supply droop (at most 5 %) is missed at ff_cold, 5.22 %, where the first cut's
  circuits gave 4.60 %. The bitlines now swing nearly as far at a higher restore current, and the word-line
  drivers' shared supply recharges in the same return to zero. A wider periphery header would mend it, at a
  little more standby current (4.23 uA at ff_hot against the stretch row's 20 uA). It is not built, and the
  case is listed in signoff/pending.
- ss_hot reads about as fast as ss_cold (4.53 against 4.56 ns) and writes slower (3.54 against 3.35 ns), with
  0.46 ns left to the write limit.

## Block benches

| Corner | Process | VDD (V) | Temperature (C) | Read SNM at 1.62 V, mean less 3 sigma (mV) | Sense offset sigma (mV) | Segment trigger threshold (V) | Segment drop to the trigger (V) | Write-done threshold (V) | Write trip point (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | 404.5 (met on the schematic) | 10.3 (met) | 1.155 | 0.465 | 0.860 | 0.568 |
| ff_cold | ff | 1.98 | -40 | 409.9 (met on the schematic) | 11.5 (met) | 1.265 | 0.715 | 0.912 | 0.775 |
| sf_hot | sf | 1.62 | 125 | 342.3 (met on the schematic) | 10.9 (met) | 1.061 | 0.559 | 0.759 | 0.614 |
| fs_cold | fs | 1.62 | -40 | 448.7 (met on the schematic) | 9.9 (met) | 1.137 | 0.483 | 0.867 | 0.537 |
| ff_hot_low | ff | 1.62 | 125 | 376.8 (met on the schematic) | 10.8 (met) | 1.256 | 0.364 | 0.851 | 0.559 |

- Both rows hold at every crossing. The least read SNM is 342.3 mV at sf_hot, against at least 100 mV, and
  the largest offset sigma is 11.5 mV at ff_cold (extracted amplifier), against at most 15 mV.
- The segment drop to the trigger is VDD less the trigger threshold. At the crossings it runs from 0.364 V at
  ff_hot_low to 0.715 V at ff_cold. The locked corners span 0.279 V (fs_hot) to 0.756 V (sf_cold) in CI's
  model bench, and the pattern bench judges the bitline split there.
- The write trip point stays above 0.53 V at every crossing, against the 0.2 V of our row's bound.
- No sense_offset sample had both rails low, and the deepest sag of both rails together was 185 mV at ff_cold.

## Thresholds bench

`benches/thresholds.sp` holds one dummy column with word lines low, reset held, and precharge and write off.
The bench forces the lowest segment of BLBD, RDENB and the write-done line, and holds WLEN high.

- The segment's trigger threshold is the segment voltage at which the shared trigger line falls through half
  supply. The line is latched once pulled, so the bench clears it with RDENB, arms it, and lets the segment
  fall slowly in a transient.
- The write-done threshold is the line voltage at which DET crosses half supply, with every segment high,
  found in DC by a coarse sweep and a fine one around its crossing. A sweep that crosses half supply other
  than once voids the figure.

## Not run

- The pattern bench at fs_cold and ff_hot_low, and the startup and standby benches at the crossings, on the
  present circuits.
- The thresholds are taken on nominal devices, without mismatch samples.
