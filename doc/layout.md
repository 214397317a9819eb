# Drawn core

The dummy column and the sense amplifier are drawn by one gdstk script, `layout/core.py`, which writes
`build/gds/dummy_column.gds` and `build/gds/sense_amp.gds` (`make layout`), one module a cell
(`layout/dummy_column.py`, `layout/sense_amp.py`) on shared device and wire helpers (`layout/draw.py`).
Every device is placed by hand and every wire has its coordinates in the script. Device sizes sit in one
table at the top of each cell's module, named as in the cell netlists. `make layout-png` redraws the two pictures in this folder from the GDS, in the
kit's layer colours. Both cells are signed off on their extracted netlists by `signoff/dummy_column.toml`
and `signoff/sense_amp.toml`.

## Dummy column

![dummy column](dummy_column.png)

The sixteen dummy cells are stacked at a pitch of 2.75 um from the bottom of the column, every other cell
mirrored, so the VSS edge with its p tap and the VDDA edge with its n tap and n well are shared by two
cells. Each cell holds the data cell's six devices (access W 0.42 L 1.0, pull-down W 0.84 L 0.15, pull-up
W 0.42 L 1.0) under logic rules:

- The lower diffusion holds BL, the left access device, Q, the left pull-down, VSS, the right pull-down, QB,
  the right access device and BLB, left to right. The access devices keep their own width on the upper
  band of that diffusion.
- The pull-ups sit above the pull-downs on the same gates, which widen outward to the pull-up length over
  the upper diffusion. The word-line contacts are set outward of the access gates, Q reaches the right gate
  at one level and QB the left gate at the next, so the cross-coupling is all local interconnect.
- The reset device sits right of the bitline contact, the flip-sense device above it with its gate contact
  on the QB jumper. The taps sit left of the BL contact, clear of the pull-up's implant.
- The word line crosses the cell on M1. BLD, RST and DONE run the column on M2, with the VSS and VDDA
  straps to their right. RST keeps 1.2 um from the BLBD contact, since at 0.9 um it put 0.65 fF on each
  segment.
- BLBD rises from its contact through a via stack to M3.

BLBD is cut into four segments of four rows. Each segment is one M3 line from its lowest contact to its
highest, above the column's M2, and the segments are left open between each other. BLD and DONE stay whole.

### Segment strips

Beside each segment's four rows lies its strip, 11 um tall, so that no segment leaves its own rows. The
segment leaves its M3 line on a short M3 link to an M2 line at the strip's left edge. Each strip has three
rows, with every device on BLBD at its left end:

- p devices under a VDD rail: the segment's precharge, the restore-check PMOS, the detector's low-threshold
  PMOS (W 1.5 L 0.35) and its enable PMOS
- a channel of nine M1 tracks with M2 drops, with empty tracks either side of the segment's own track. The
  segment's track and drops are drawn at minimum width.
- n devices over a VSS rail: the segment's NMOS of the restore check, the detector's NMOS on one diffusion
  with its clear device and its long device (L 2.0), and the low-threshold flag NMOS on the shared trigger
  line

The detector's FLAG node in the n row lies under the one of the PMOS, so the FLAG drops share one line and
none runs beside a drop of the segment. A narrower detector PMOS (W 1.0) took 0.7 fF off the segment, but
the flag then rose later and the data bitlines fell further, so the detector keeps its size.

The lines that the strips share (PCB, RDENB, RESTORE_LOW, VDD, VSS) run up the column on M2 right of the
strips, 1 um apart, and the restore check's series chain links each strip to the next on one more M2 line.
TRIGGERB runs on M3 between VDD and VSS.

### Periphery

Under the cells lie the shared devices: p devices under a VDD rail, a channel of M1 tracks, and n devices
over a VSS rail. From the left:

- the BLD precharge over the dummy write device, on the column's BLD track, and the write-done precharge on
  the DONE track with the DONE sense inverter beside it
- the NOR that gives RESTORED
- the shared lines' band, kept clear of devices
- the RDEN inverter, the trigger line's clear PMOS over its hold stack, its keeper, the OFF NAND (the PMOS
  of TRIGGERB in four fingers, the NMOS stack of WLEN and TRIGGERB in one diffusion of 4.5 um, and the
  WLEN PMOS), the NOR of TRIGGERB and RDENB that starts SAE, the SAEB inverter and the SAE driver (two
  fingers)

Every device on TRIGGERB lies right of the band next to the line's drop, so its track is short. With the SAE
driver left of the band and the NOR's PMOS at 1 um, FIRED crossed the band with 7.8 fF and the trigger took
0.66 ns to reach SAE at ss_cold, against 0.45 ns with the driver beside its NOR. Empty tracks
lie between TRIGGERB, WLEN and OFF, which move against each other. BLD and DET cross the channel on one M2
line each, since their p and n ends line up. The layout script refuses any M2 drop that meets another net's
drop.

The column is 46.5 um by 60.2 um. Magic extracts these wiring loads inside the column (fF):

| Net | Wiring (fF) |
|---|---|
| BLBD0 (rows 0 to 3) | 6.2 |
| BLBD1 (rows 4 to 7) | 6.3 |
| BLBD2 (rows 8 to 11) | 6.3 |
| BLBD3 (rows 12 to 15) | 6.4 |
| BLD | 8.9 |
| DONE | 16.4 |
| TRIGGERB (shared trigger line) | 23.0 |
| OFF | 7.4 |
| WLEN | 3.0 |
| FIRED (NOR to the SAEB inverter) | 4.7 |
| SAE | 6.5 |
| RESTORE_LOW | 21.4 |
| RDENB | 23.9 |
| PCB | 15.9 |

A segment carries about 6.3 fF of wire. About 2 fF of that is to ground, and the rest is coupling in its
strip to FLAG, PCB, VDD and the restore check. With its devices (four access drains, the detector's PMOS
and NMOS gates, the restore-check gates and the precharge drain, about 5.3 fF) a segment comes to about
12 fF, forced from VDD to half supply in a read at tt. TRIGGERB carries more wire than gates, most of it on
its shared line up the strips.

## Sense amplifier

![sense amplifier](sense_amp.png)

The amplifier and its column foot are drawn one data column wide, 5.6 um by 19.5 um, with the devices
stacked along the bitlines. BL and BLB enter at the top on M2 and land on the input gates. SAE, PDB, VSS,
VDD and VDDIO cross the cell on M1, so the cells abut in a row. From the top down:

| Level | Contents |
|---|---|
| VSS rail | |
| tail | TAIL, SAE gate, VSS, with TAIL on the centre line |
| SAE track | across the cell |
| input row | dummy, BL input, TAIL, BLB input, dummy, on one diffusion |
| latch NMOS | VSS, dummy, DRAIN_BL, latch device, SAB, and its mirror image |
| latch channel | SAB and SA tracks |
| latch PMOS | SAB, precharge, VDD, latch device, SAB, and its mirror image |
| VDD rail | |
| completion pull-ups | VDD, F, DONE, T, VDD |
| VDD strap | |
| logic PMOS | thresholds and rail NAND pull-ups on one diffusion of six gates |
| logic channel | ONE, ZERO and T on M1, F on M2 |
| logic NMOS | threshold and rail NAND stack, and its mirror image |
| VSS rail | |
| output NMOS | QB stack and completion stack on one diffusion, Q pull-down |
| output channel | F, QB, PDB |
| output PMOS | QB pull-ups and the high-threshold Q pull-up, in their own well |
| VDDIO rail | |

The input and latch NMOS pairs are mirror images about the centre line. Each of their diffusions ends in an
off dummy of the same size, with its gate and outer source on VSS. The dummies' inner node is DRAIN_BL or
DRAIN_BLB, so they are in the netlist and LVS compares them. Their VSS reaches the top rail by an M2
jumper at each end, across the SAE track.

- The latch gates of one side are one poly line from the PMOS to the NMOS, contacted once on that side's
  track. The inner drains of a side meet on one M2 line. An earlier cut joined gates and drains by four M2
  drops at 0.4 um pitch, which put 1.3 fF between SA and SAB.
- SAE reaches each precharge gate by one M2 drop, straight from the track onto the gate.
- The outer latch PMOS drains carry SA and SAB down past the completion pull-ups to the thresholds.
- The output row is as tall as the Q pull-up, which is wider than the QB pull-ups, and its well covers it.
- Long M2 drops and most M1 tracks are drawn at the least width, 0.14 um.

Device sizes (W and L in um):

| Device | Size | Device | Size |
|---|---|---|---|
| input pair and dummies | 1.5 / 0.5 | thresholds, PMOS and NMOS | 0.42, 0.5 / 0.15 |
| tail | 0.42 / 0.5 | rail NANDs, PMOS and NMOS | 0.42, 0.5 / 0.15 |
| latch NMOS and dummies | 0.84 / 0.4 | completion pull-ups and stack | 0.5, 0.42 / 0.15 |
| latch PMOS, precharge | 0.42 / 0.15 | QB NAND, PMOS and NMOS | 0.42, 0.42 / 0.15 |
| | | Q driver, PMOS (hvt) and NMOS | 0.64, 0.84 / 0.15 |

Magic extracts this wiring (capacitance only):

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| F | 4.00 | PDB | 1.81 |
| SAE | 3.20 | DONE | 1.47 |
| SA | 3.09 | ZERO | 1.17 |
| SAB | 3.01 | ONE | 1.13 |
| T | 2.65 | TAIL | 0.87 |
| QB | 2.46 | Q | 0.83 |
| DRAIN_BL, DRAIN_BLB | 0.74, 0.74 | BL, BLB | 0.80, 0.83 |

F, SAE, SA and SAB are still over the 3 fF that we set for an amplifier net, because the wiring was
kept and only the devices were resized. F runs through five rows to its six gates.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Offset sigma, 50 mismatch samples (sign-off row, at most 15 mV) | tt | | 10.86 mV |
| Offset with mismatch off | tt | | 0.83 mV |
| Deepest sag of both rails at once, splits of 0 to 2 mV | tt | | 146 mV |
| Deepest sag of both rails at once, splits of 0 to 2 mV | ss_cold | | 142 mV |
| Deepest sag of both rails at once, splits of 0 to 2 mV | sf_cold | | 177 mV |
| SAE to DONE, 120 mV split | tt | 0.57 ns | 0.82 to 0.85 ns |
| SAE to Q within 10% of ground | tt | 0.68 ns | 1.01 ns |
| SAE to DONE, 120 mV split | ss_cold | 0.79 ns | 1.15 to 1.20 ns |
| SAE to Q within 10% of ground | ss_cold | 0.91 ns | 1.43 ns |
| DONE to Q within 10% of ground | ss_cold | 0.12 ns | 0.23 ns |
| One read of a 0 from VDD | tt | 101 fJ | 146 fJ |
| One read of a 1 from VDD | tt | 100 fJ | 136 fJ |
| One read of a 0 from VDDIO | tt | 84 fJ | 100 fJ |
| Input capacitance on BL, SAE low and high | tt | 1.6 and 6.3 fF | 2.4 and 7.1 fF |
| VDD current in a held write (BL low, SAE low) | tt | 0.14 nA | 0.14 nA |

The offset rows come from `signoff run signoff/sense_amp.toml` and `signoff sim signoff/sense_amp.toml
sense_offset --corner tt --samples 0`. The timing and energy come from a read deck
of one amplifier with its SAE share, a C-element input and 2.8 fF on DONE, a buf_2 input and 20 fF on Q, and
the energy window from precharge release to the return of Q. The input capacitance is a small-signal figure
at 1.6 V on both bitlines, with TAIL floating while SAE is low. The read misses both of its amplifier targets,
about 75 fJ a column from VDD and 0.8 ns from SAE to DONE at ss_cold.

On the schematic at tt, a read of a 0 draws 23 fJ through the completion pull-ups (DONE and its 7 fF), 16 fJ
through the rail pull-ups (F), 7 fJ through the thresholds (ZERO), 6 fJ through the latch PMOS and 49 fJ
through the precharge devices. The precharge share is SA's full swing, the inner drains and TAIL, and the
channel charge of the input pair, which is refilled from VDD in every read because the drains and TAIL
return to VDD less Vtn while SAE is low. The extraction adds about 45 fJ, mostly the wiring of F, SA, SAB,
DONE and ZERO and the drawn junctions.

- The offset follows the area of the input pair and then of the latch NMOS, and hardly the tail. On the
  schematic (30 to 40 samples, which read higher than the extracted cell), a W 1.0 pair gave 18.8 mV with a
  W 0.64 latch NMOS and 18.2 mV with W 1.0, and a tail of L 1.0 in place of L 0.5 left it at 18.7 mV. A W 1.5
  pair gave 15.9 mV with a W 0.64 latch NMOS and 14.3 mV with W 0.84.
- Extracted, the W 1.0 pair with a W 0.64 latch NMOS gave 15.8 mV, over the limit, and a W 1.25 pair with a
  W 0.84 latch NMOS and an L 0.3 tail gave 13.8 mV. The first saved about 12 fJ of VDD a read on the
  schematic and the second about 5 fJ and 0.1 ns at ss_cold.
- The metastability deck `benches/sense_metastability.sp` (outside CI) holds splits of 0, 0.5, 1 and 2 mV
  for 12 ns on the extracted amplifier. At ss_cold and sf_cold both rails never sag together by more than
  177 mV, DONE rises once, with one rail under 30 mV and the other above 1.61 V, and it resolves 1.97 to
  2.47 ns after SAE at ss_cold and 1.82 to 4.34 ns at sf_cold.

## Sign-off

| Configuration | Check | Result |
|---|---|---|
| dummy_column | KLayout DRC (kit deck) and Magic DRC (full rules) | 0 errors |
| dummy_column | LVS, Magic and netgen | unique match, 218 devices |
| dummy_column | WDONE after the far dummy cell's flip (dummy_write, extracted) | 1.05 ns tt, 1.58 ns ss_cold, 0.80 ns ff_hot (at least 0 ns) |
| sense_amp | KLayout DRC and Magic DRC | 0 errors |
| sense_amp | LVS, Magic and netgen | unique match |
| sense_amp | offset sigma, 50 mismatch samples at tt (sense_offset, extracted) | 10.86 mV (at most 15 mV) |

These are from `signoff run signoff/dummy_column.toml` and `signoff run signoff/sense_amp.toml` on the drawn
cells as they stand, run while drawing them. The README's results give the same rows from CI. The dummy_write
bench adds no wire estimate of its own to BLD, BLBD and DONE, which carry their drawn wire.

## Planted fault

`tests/faults/latch_width.patch` draws the left NMOS of the latch 0.64 um wide, not 0.84 um, as a slip in the
size table would. The `[[fault]]` entry in `signoff/sense_amp.toml` rebuilds the GDS from the patched script
and needs LVS to fail, which it does on the width of `Xlatch_n_left` and its dummy.

Two circuit faults change the layout script and the netlist alike, so LVS still matches and a simulated row
must catch them.

- `tests/faults/write_done_unprecharged.patch` leaves out the precharge device of the write-done line. An
  early WDONE now ends the write of row 15 before the dummy cell flips, so the dummy_write bench prints no
  `flip_to_wdone_ns` and the dummy column's write_done_after_flip row fails at all three corners.
- `tests/faults/sense_enable_driver_width.patch` draws the SAE driver's PMOS 1.0 um wide, not 4.0 um. The
  model's read REQ to ACK, a row of signoff/seltide.toml, reached 5.77 ns at ss_cold against 4.61 ns
  unpatched (the model bench through `signoff sim` on a patched copy, before CI).

## Design notes

These notes come from the first drawn amplifier, the isolation latch that the gate-input latch replaced.

- SA always resolved low in the first extracted amplifier, whatever the split. SAB's track ran beside the
  SAE track and took 1.43 fF from it against 0.61 fF on SA, so the rising SAE kicked SAB up. The VSS
  shields fixed that but left -7.9 mV of systematic offset, from the parallel run of the tail's SAE drop
  beside the longer isolation drop to the lower of SA and SAB. With SAE below the shields the offset was
  -0.58 mV at tt.
- When the SAE inverter was added at the left end, the SAE track reached only the drops to SAB there, and
  the offset moved to +5.4 mV. Running SAE on to the mirror position brought it to -1.27 mV.
