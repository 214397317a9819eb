# Drawn core

The dummy column and the sense amplifier are drawn by one gdstk script, `layout/core.py`, which writes
`build/gds/dummy_column.gds` and `build/gds/sense_amp.gds` (`make layout`). Every device is placed by hand
and every wire has its coordinates in the script. Device sizes sit in one table at the top of the script,
named as in the cell netlists. `make layout-png` redraws the two pictures in this folder from the GDS, in the
kit's layer colours. Both cells are signed off on their extracted netlists by `signoff/dummy_column.toml`
and `signoff/sense_amp.toml`.

## Dummy column

![dummy column](dummy_column.png)

The sixteen dummy cells are stacked at a pitch of 2.75 um from the bottom of the column, every other cell
mirrored, so the VSS edge with its p tap and the VDDA edge with its n tap and n well are shared by two
cells. Each cell is drawn like a data cell under logic rules:

- The lower diffusion holds BL, the left access device, Q, the left pull-down, VSS, the right pull-down, QB,
  the right access device and BLB, left to right. The access devices keep their own width on the upper
  band of that diffusion.
- The pull-ups sit straight above the pull-downs and share their gates. The word-line contacts are set
  outward of the access gates, Q reaches the right gate at one level and QB the left gate at the next, so
  the cross-coupling is all local interconnect.
- The reset device sits right of the bitline contact, the flip-sense device above it with its gate contact
  on the QB jumper.
- The word line crosses the cell on M1. BLD, BLBD, RST and DONE run the full height of the column on M2,
  with the VSS and VDDA straps to their right.

The devices take 3.6 um by 2.75 um, against the 3.4 um by 2.6 um that the schematic's wire estimate
assumes, and the M2 straps take the cell to 5.6 um wide. The height, which sets the bitline length, is 6%
over. We keep the bitlines and DONE at least 0.34 um from the straps and RST, because at minimum spacing
the VSS strap alone added 7.6 fF to BLBD.

Under the column lie the periphery rows: p devices under a VDD rail, a routing channel of M1 tracks with M2
drops, and n devices over a VSS rail. The precharge sits under the column with its BLD contact on the
column's BLD track, and the write driver under it. To the right follow the equalizer, the data complement,
the write-done precharge and sense, the trigger with its hold pair and its enable devices on RDENB, the
trigger inverter, the word-line off driver, the SAE driver and the ISOB driver. Each inverter has its p and n
devices one above the other, so their common nets share one M2 drop. The lvt bitline PMOS of the trigger
is a separate diffusion inside its own LVTN. The SAE and ISOB PMOS are drawn as two fingers each, and the
SAE NMOS too.

The column is 27.75 um by 58.12 um. Magic extracts these wiring loads, which replace the 6.4 fF estimate of
each line in the schematic:

| Net | Wiring (fF) |
|---|---|
| BLD | 11.0 |
| BLBD | 15.3 |
| DONE | 17.1 |
| SAE (inside the column) | 4.9 |
| ISOB (inside the column) | 3.7 |

Most of the load on each bitline and on DONE is the fringe of a 44 um line to the substrate, which the
estimate of 0.15 fF per um leaves out.

## Sense amplifier

![sense amplifier](sense_amp.png)

An n row over the VSS rail and a p row under the VDD rail face a channel of ten M1 tracks. The latch sits
in the middle, in two matched rows:

- The NMOS row is TAIL, dummy, TAIL, left latch device, SA, then SAB, right latch device, TAIL, dummy, TAIL,
  each half the mirror image of the other about the centre line. The PMOS row is the same with VDD for TAIL.
- The dummies are full-size devices with gate, source and drain on TAIL (n) or VDD (p), so they load
  neither SA nor SAB, and LVS drops them.
- The drains of one side and the gates of the other meet on one M2 line across the channel, so the
  cross-coupling is the same length on both sides.

The tail is drawn as two halves of W 0.5 in parallel, one on each side of the latch, with the isolation
devices above them. The rail logic of T is on the left and that of F on the right, its mirror image. Outward
from the tail come the threshold NOR (ONE from SAB and SAEB), its enable devices on SAEB and the NAND of ONE
and F. The two series PMOS of the NOR are separate diffusions of different width, joined on M1. In each
logic block the n and p gates of one net line up. The SAE inverter that makes SAEB is the only device
without a mirror image, at the left end.

The channel tracks are, from the n row up: SAE, VSS, SA, SAB, VSS, SAEB, ONE and ZERO, T, F, ISOB. SA and
SAB run between two VSS shields, so each sees the same neighbours. SAE lies below the shields, away from the
isolation drops to SA and SAB, and runs on past the tail to the mirror position of the inverter, so the
drops to SA on the right cross it as those to SAB on the left do. The cell is 24.3 um by 9.9 um. It is not
yet folded to the column pitch.

SA and SAB carry 7.75 fF and 7.71 fF of extracted wiring, and the couplings of one match their mirror
images on the other within 1% for SAE, SAEB, ISOB, TAIL, VDD and VSS. With mismatch off, the sense_offset
bench gives the extracted amplifier an offset of -1.27 mV at tt, -0.99 mV at ss_cold and -1.50 mV at
ff_hot (`signoff sim signoff/sense_amp.toml sense_offset --corner C --samples 0`). Over the 50 mismatch
samples of the sign-off row the offset sigma is 10.3 mV extracted (CI on commit c9e3e0c).

## Sign-off

| Configuration | Check | Result |
|---|---|---|
| dummy_column | KLayout DRC (kit deck) and Magic DRC (full rules) | 0 errors |
| dummy_column | LVS, Magic and netgen | unique match |
| dummy_column | WDONE after the far dummy cell's flip (dummy_write, extracted) | 0.44 ns tt, 0.76 ns ss_cold, 0.31 ns ff_hot (at least 0 ns) |
| sense_amp | KLayout DRC and Magic DRC | 0 errors |
| sense_amp | LVS, Magic and netgen | unique match |
| sense_amp | offset sigma, 50 mismatch samples at tt (sense_offset, extracted) | 10.3 mV (at most 15 mV) |

These are from `signoff run signoff/dummy_column.toml` and `signoff run signoff/sense_amp.toml` in CI on
commit c9e3e0c. The dummy_write bench adds no wire estimate of its own to BLD, BLBD and DONE, which carry
their drawn wire.

## Planted fault

`tests/faults/latch_width.patch` draws the left NMOS of the latch 0.84 um wide, not 1.0 um, as a slip in the
size table would. The `[[fault]]` entry in `signoff/sense_amp.toml` rebuilds the GDS from the patched script
and needs LVS to fail, which it does.

Two circuit faults change the layout script and the netlist alike, so LVS still matches and a simulated row
must catch them (CI on commit c9e3e0c).

- `tests/faults/write_done_unprecharged.patch` leaves out the precharge device of the write-done line. The
  dummy column's write_done_after_flip row fails at all three corners, WDONE 61 to 65 ps before the flip.
- `tests/faults/sense_enable_driver_width.patch` draws the SAE driver's PMOS 1.0 um wide, not 4.0 um. The
  model's read REQ to ACK, a row of signoff/seltide.toml, reaches 6.01 ns at ss_cold.

## Design notes

- SA always resolved low in the first extracted amplifier, whatever the split. SAB's track ran beside the
  SAE track and took 1.43 fF from it against 0.61 fF on SA, so the rising SAE kicked SAB up. The VSS
  shields fixed that but left -7.9 mV of systematic offset, from the parallel run of the tail's SAE drop
  beside the longer isolation drop to the lower of SA and SAB. With SAE below the shields the offset was
  -0.58 mV at tt.
- When the SAE inverter was added at the left end, the SAE track reached only the drops to SAB there, and
  the offset moved to +5.4 mV. Running SAE on to the mirror position brought it to -1.27 mV.
