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
