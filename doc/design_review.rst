Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. A second reading of
the plan and the specification added cases D1 to D4. The table keeps each failing case, how serious it
is, what the circuit does about it and which run covers it. Figures quoted here come from the runs named
in the README's results table.

The first cut replaced the plan's write completion. The quiet-bitline detector of R1 and R2 was built and
took 4.7 ns from REQ to WDONE at ss_cold in the dummy_write bench, so we took the plan's fallback: each
dummy cell has a flip-sense NMOS on a write-done line that is precharged between accesses (doc/failures.md).
Cases R1, R2, D2 and D3 are answered by that change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a write, WE and DPD rise together while BLBD is still high, so a WDONE gated by WE alone pulses
       and ACK can rise with no cell written.
     - serious
     - WDONE is WE and the inverted write-done line. The line is precharged between accesses and only a
       flipped dummy cell pulls it down, so WDONE has nothing to catch at the start of a write.
     - pattern ``write_flip_margin_ns`` at every corner and the printed ``wdone_early_pulses`` (must be 0).
       The planted circuit fault (the write-done line left unprecharged) is not built yet and is listed
       as pending.
   * - R2
     - At ss_cold QB lifts BLBD through an NMOS access device only to about 0.85 V, so a detector of
       ordinary devices never fires and the macro hangs.
     - serious
     - Built as planned first and measured at 4.7 ns from REQ to WDONE at ss_cold, then replaced by the
       flip-sense write-done line, which senses QB inside the cell at full swing (1.43 ns at ss_cold).
     - pattern ``write_ack_ns`` and ``write_flip_margin_ns`` at every corner, and the dummy_write bench
       (``write_detect_ns``, ``flip_to_wdone_ns``) at every corner. Its 50-sample run at ss_cold was made
       with the quiet-bitline detector only and is listed as pending for the new line.
   * - R3
     - After a write, a sense amplifier whose isolation stayed on sits near its rail threshold, so RDONE
       can still be high when the next read starts and ACK rises before SAE.
     - serious
     - Each rail is a NAND of SAE and a low-threshold inverter, so both rails stay high while SAE is low.
       ACK falls only when RDONE and WDONE are low and both dummy bitlines are restored.
     - pattern prints ``rdone_write_peak_pct``, ``q_write_dip_pct`` and ``ack_before_sae`` (must be 0)
       with the 0.1 ns master.
   * - R4
     - A four-level C-element tree with a forward BLBD gate puts the read at 4.5 to 5.1 ns at ss_cold.
     - serious
     - No forward gate, predecode while idle, WLEN on the last row stage, a tree of two inverting
       4-input C-elements feeding the ACK gate directly.
     - pattern ``read_ack_ns`` at every corner on the schematic. The extracted core is not drawn yet.
   * - R5
     - The word line stays on after the trigger and one bitline per column swings fully, so the read
       handshake reaches 4.6 to 6.5 pJ.
     - serious
     - SAE drives WLOFFB into every row's last stage. The trigger uses an lvt PMOS so the dummy bitline
       drops only about 0.6 V before the trigger. This is not enough yet, since the bitlines fall at about 4 V
       per ns and still reach 0 V, and the read handshake takes 8.02 pJ at tt. The row is pending.
     - pattern ``read_energy_pj`` at tt with the array, sense amplifiers and io on their own sources,
       and ``bitline_min_v``.
   * - R6
     - One pattern run of about 3,000 BSIM4 devices takes tens of minutes on one thread.
     - serious
     - Measured with the first cut: well over 15 minutes for one process, so the pattern bench runs its
       two passes as two ngspice processes of 12 to 14 minutes of CPU each at tt, about 2.5 GB each. CI
       runs three sign-off jobs at a time to stay within the machine's memory.
     - the README's results section and the CI log.
   * - R7
     - Minimum cell devices give an SNM sigma near 30 mV, and the weak corners are sf_cold and ff_hot.
     - serious
     - Cell sizes chosen from the read_snm bench with 50 samples at every corner at 1.62 V.
     - read_snm at all five corners.
   * - R8
     - A forward BLBD-high guard waits for ever after a power-down pulse or on the first read after
       power-up.
     - serious
     - No forward guard. A READY latch holds the sequencer until PD is low and both dummy bitlines are
       restored from VDDP.
     - startup bench: first read after release and a PD pulse during a read.
   * - R9
     - A latch resolving from a split near its offset sits at its metastable point and both rails read
       low.
     - minor
     - Each rail leaves the spacer only when its latch node falls below a low-threshold inverter's trip.
       The sense_offset bench still found both rails low at tt and fs_hot with an exactly balanced input,
       so each rail NAND now also takes the other rail, and the first rail to fall holds the other high.
     - sense_offset prints ``both_rails_low`` from a 0 to 2 mV split run.
   * - R10
     - No locked corner is ss at 125 C.
     - minor
     - Crossings run once outside CI before the corners close.
     - doc/corners.md for the block benches. The whole-macro pattern bench at the crossings is not run
       yet and is listed as pending.
   * - R11
     - A dummy bitline without the data column loads discharges faster than a data bitline.
     - minor
     - The dummy bitlines carry a precharge stage, a write driver, the sense amplifier's input devices
       and the same wire load as a data column.
     - pattern ``bitline_split_mv``.
   * - R12
     - After a write, BLBD high says nothing about the columns written low.
     - minor
     - ACK falls only when BLD is restored as well.
     - pattern write-then-read transitions.
   * - R13
     - A header sized for bitline restore leaks several uA at ff_hot.
     - minor
     - High-threshold header devices, and the io devices that are off in power-down are high-threshold.
     - standby ``leakage_ua`` at ff_hot, printed by supply.
   * - R14
     - DPD pulls BLBD low in every write, which fires the read trigger and cuts the word line early.
     - serious
     - The trigger is a NOR of BLBD and the inverted read enable. In a write BLBD still falls until the
       dummy cell flips, as any unwritten bitline does, and the trigger must ignore it.
     - pattern ``sae_write_pulses`` (must be 0) and ``bit_errors``.
   * - D1
     - An access that starts at power-down release opens a word line onto bitlines that sagged with VDDP
       and can overwrite the stored word.
     - serious
     - The READY latch of R8 holds REQ off until PD is low and both dummy bitlines are restored.
     - startup step that stores a word, holds PD for 3 us and releases it with REQ high.
   * - D2
     - A live sense-amplifier latch on the dummy bitlines can charge BLBD in a write and fake a flip.
     - serious
     - The dummy column keeps the amplifier's devices for their capacitance only, with source tied to
       drain. With the write-done line BLBD no longer signals a write at all.
     - dummy_write prints ``false_wdone`` from a write with the dummy word line held low (0 at tt,
       ss_cold, fs_hot and ff_hot), and pattern ``wdone_early_pulses``.
   * - D3
     - ARM and the write detector judge BLBD at different thresholds, so WDONE can fire before the write.
     - serious
     - With the write-done line there is no ARM and no second threshold. WDONE follows only the line.
     - pattern ``wdone_early_pulses``.
   * - D4
     - No run covers fs at -40 C with 1.62 V, or ff at 125 C with 1.62 V.
     - serious
     - Both are added to the crossings of the block benches run outside CI. The write detector that the case
       is about was replaced by the write-done line.
     - doc/corners.md for the block benches. The pattern bench at these crossings is listed as pending.
