Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. A second reading of
the plan and the specification added cases D1 to D4. The table keeps each failing case, how serious it
is, what the circuit does about it and which run covers it. Figures quoted here come from the runs named
in the README's results table.

The first cut replaced the plan's write completion. The quiet-bitline detector of R1 and R2 was built and
took 4.7 ns from REQ to WDONE at ss_cold in the dummy_write bench, so we took the plan's fallback: each
dummy cell has a flip-sense NMOS on a write-done line that is precharged between accesses (Design failures).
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
       The planted fault ``write_done_unprecharged``, a write-done line with no precharge device, fails
       the dummy column's ``write_done_after_flip`` row.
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
     - Word-line-off now comes straight from the trigger (A2). The bitlines still fall at about 5.6 V per
       ns and reach 0 V before the word line is off, and the read energy row is pending after three
       recorded attempts (A3, Design failures).
     - pattern ``read_energy_pj`` at tt with the array, sense amplifiers and io on their own sources,
       and ``bitline_min_v``.
   * - R6
     - One pattern run of about 3,000 BSIM4 devices takes tens of minutes on one thread.
     - serious
     - Measured with the first cut: well over 15 minutes for one process. The pattern bench now runs
       each pass as two processes of eight rows (four a corner), each about 9 minutes of CPU at tt and
       2.6 GB, and starts from the array's initial state without an operating point, which took a third of
       each process. CI runs four sign-off jobs at once, and the pattern processes of all corners share
       five memory slots, so the whole macro is held at most seven times (64.5 minutes in CI).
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
     - Corner crossings, with the block benches at five crossings and the whole-macro pattern and startup
       benches at four.
   * - R11
     - A dummy bitline without the data column loads discharges faster than a data bitline.
     - minor
     - The dummy bitlines carry a precharge stage, a write driver and their drawn wire. The sense
       amplifier load was taken off BLBD (A2), and the trigger and the sequencer's restore sense take its
       place, so BLBD falls with the data bitlines.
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
     - The dummy column has no amplifier latch on its bitlines. With the write-done line BLBD no longer
       signals a write at all.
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
     - Corner crossings, block benches and the whole-macro pattern and startup benches at both.

Review of the first cut
-----------------------

The first cut was read again as a designer would at a design review, with its netlists, benches and
waveforms, and cases A1 to A8 were found. The changes to the trigger, word-line-off and isolation were then
reviewed from the netlists by someone with no part in them, with short simulations at the worst corners.
That review found one case (V1) and five observations (V2 to V6), and V6 later failed in the startup
bench. Figures name their run. "Pattern" is the whole-macro pattern bench through ``signoff sim``, "short
run" the same deck playing six handshakes at row 15 and row 0, and "CI" the run of ``.ci/run`` on a fresh
clone with the drawn core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The pattern read only 0x5555 and 0xAAAA. Q rests high, so a word of zeros is the costliest read.
     - serious
     - Each pass first writes and reads back 0x0000 (or 0xFFFF) at row 0, which keeps every cell of row 0
       flipping once a pass. ``read_energy_pj`` is the largest over all reads, and the log names the word.
     - pattern ``read_energy_pj`` at tt. The 0x0000 read is the costliest, 10.09 pJ with the extracted
       core in CI on commit c42fd0f (6.95 pJ on the schematic before the core was drawn).
   * - A2
     - BLBD carried 40 to 50 fF against 31 fF on a data bitline, and word-line-off went through the
       SAE driver, so SAE rose with the data bitlines already near 0 V.
     - serious
     - The amplifier load is gone from the dummy bitlines. The trigger is a held latch whose output feeds a
       small OFF driver straight to the row decoder's WLOFFB gate. The word line now falls 0.42 ns after the
       trigger at tt (0.58 ns through SAE before). The data bitlines still reach 0 V, because a cell reads
       at about 5.6 V per ns. Slower read bitlines were not built (A3).
     - pattern prints the split at SAE and the least bitline voltage of every read at every corner, and
       ``bitline_split_mv``.
   * - A3
     - Most of the read energy is periphery, and read time had 2 ns of slack at ss_cold.
     - serious
     - Three recorded attempts sized the periphery for energy (Design failures). The short run's 0x0000 read
       went from 9.44 pJ to 7.15 pJ with read REQ to ACK near 2.0 ns at tt and 2.97 ns at ss_cold. The
       bitline wire estimate then rose to what the drawn dummy column extracts, and the held-write fix
       (A5) added the rail thresholds' gating, and the drawn amplifier, 24 um wide and not yet folded to a
       column pitch, added about 3 pJ of wiring (10.09 pJ at tt in CI). Read REQ to ACK is 4.18 ns at
       ss_cold with the extracted core. The analysis puts the floor near 6 pJ while the bitlines swing
       fully. The row stays pending with its figure.
     - pattern ``read_energy_pj`` at tt, listed in signoff/pending.
   * - A4
     - REQ held high after a read: BLBD floats, leaks back past the trigger at fs_hot and ff_hot, SAE falls
       and the row reopens.
     - serious
     - The trigger is a set latch, held by a PMOS and a series NMOS on TRIGGERB until RDENB rises, so SAE,
       ISOB and OFF stay set for as long as REQ is held. RDENB comes from the sequencer on the always-on
       supply, so a read cut short by power-down also clears the trigger.
     - hold bench, REQ held 50 us after ACK, rows ``review_held_read_q_valid``,
       ``review_held_read_no_reopen`` and ``review_held_read_sense_held``, all 0 at every corner in CI.
   * - A5
     - A held write leaves a written-low latch node half low, with its rail inverter half on.
     - minor
     - The amplifier's isolation takes ISOB, high from the trigger on and through a write. The hold bench
       still showed the latch node dragged before ISOB rose and leaking down to 0.76 V at ff_hot, 13.2 uA a
       column. The rail thresholds are now NOR gates of the latch node and SAEB, held low while SAE is low,
       and the sequencer's BLBD sense is cut off while REQ is in. At ff_hot a held write now draws 21.5 uA
       against 21.9 uA idle, 0.02 uA of it from the sense supply (7.4 uA against 7.0 uA at fs_hot).
     - hold bench ``held_write_current_ua``, ``held_write_sense_current_ua`` and ``idle_current_ua``.
   * - A6
     - The README said every row held at the crossings, where only the block benches had run.
     - minor
     - The README says which benches ran where. The pattern bench is run at four crossings by
       ``make corners``.
     - Corner crossings.
   * - A7
     - RDONE went 0.12 to 0.24 V past its rails, and VDDP drooped 13 % at ff, 125 C, 1.62 V.
     - minor
     - The root C-element's state node now drives RDONE through two static stages, with a slow edge into
       the last one and the wire to the sequencer (10 fF) counted. RDONE stays within 35.6 mV of its rails
       at every corner in CI. The header is 320 um and the precharge devices smaller, so VDDP stays within
       4.07 % at ff_hot in CI and 4.16 % at ff, 125 C, 1.62 V.
     - pattern rows ``review_rdone_within_rails`` (at most 50 mV) and ``review_periphery_supply_droop``
       (at most 5 %) at every corner, and the pattern at the ff 125 C 1.62 V crossing.
   * - A8
     - In a write the undriven bitline falls with the cell current and then stays near VDD less Vtn.
     - observation
     - None. The hold bench prints the least undriven data bitline in a held write (0.54 V at ss_cold,
       0.80 V at tt, 0.85 V at ff_hot, 0.91 V at fs_hot). In 50 mismatch samples of the dummy_write bench
       at ss_cold BLBD sat at 0.60 to 0.69 V at WDONE and every sample flipped first, by 0.49 ns at least.
     - ``write_done_after_flip_mismatch`` (50 samples at ss_cold) and ``write_flip_margin_ns``.
   * - V1
     - ISOB follows WE through two gates, so in a write the written-low bitline drags a latch node to the
       isolation floor (0.94 V at fs_hot) for 250 to 560 ps before ISOB cuts it off. With the first rail
       inverters that left a crowbar path in a held write.
     - minor
     - The NOR thresholds of A5 hold their outputs low while SAE is low, so a dragged latch node draws no
       current. Taking ISOB from PCB and an RW port would isolate earlier. That is not built, since the
       latch node is restored through the bitline at the next precharge anyway.
     - hold bench ``held_write_sense_current_ua`` at fs_hot and ff_hot.
   * - V2
     - The first-level C-elements' smaller pull-ups (W 1.2) beat their keepers slowly. GROUP rises in
       0.87 ns at ss_cold and 1.41 ns at sf_cold in the return to zero (0.27 and 0.29 ns in the first cut).
     - observation
     - None. It lengthens only the return to zero, which no row bounds.
     - startup and pattern at every corner.
   * - V3
     - The trigger's set threshold lies above the sequencer's BLBD-restored threshold (1.16 against 0.97 V
       at tt, 1.42 against 1.26 V at ff_hot), so ACK can fall with BLBD under the trigger point.
     - observation
     - None. The next read's RDENB falls at least 1 ns later (the master's answer, the 0.5 ns set-up of RW,
       then REQ through READY, PCB and WLEN), while BLBD covers that gap in under 30 ps with precharge on.
     - pattern with the 0.2 ns master at every corner.
   * - V4
     - BLBD does not lead the data bitline (29 ps behind BLB at 1.2 V at ff_hot).
     - observation
     - The cell comment was corrected. The split at SAE is 0.9 to 1.0 V at the latch nodes.
     - read_path, 50 samples at tt and ss_cold.
   * - V5
     - The root C-element's keeper-held state node swings 126 mV past VDD and 197 mV under ground at
       ff_hot.
     - observation
     - None. Only one small inverter reads it, and RDONE stays within 50 mV.
     - ``review_rdone_within_rails``.
   * - V6
     - RDONE pulses at power-up while VDDP ramps with REQ already high.
     - serious
     - Seen first as an observation, with the pulse ending 0.25 to 0.33 ns before READY rose. With the
       extracted core at tt it outlasted READY and the held REQ was acknowledged at once with Q at 0xFFFF.
       READY now also waits for RDONE and WDONE to be low.
     - startup bench at every corner (``errors``).

Review of the drawn core
------------------------

The landed drawn core was read again as a designer would, with the tt and ss_cold pattern runs of a
fresh-clone CI at the worst read (row 0, word 0x0000), and cases B1 to B7 were found. The read path was then
rebuilt, and the rebuild's plan was reviewed once more by hand calculation from the netlists (C1 to C5 below).
"Pattern" is the pattern bench through ``signoff sim`` at one corner with the drawn core extracted, "CI" the
run of ``.ci/run`` on a fresh clone, and "block bench" a private bench of one data column, the dummy column,
sequencer and row decoder, run while designing and not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The word-line pulse could not bound the read swing: the dummy and data bitlines fell together, the
       trigger fired with the data bitlines 0.64 V down, and the word line fell 0.73 ns later with every bitline
       at ground. The latch nodes rode the bitlines through the isolation devices.
     - serious
     - The amplifier is a cross-coupled latch with gate inputs, so no latch node rides a bitline. The dummy
       bitline is cut into four segments with a detector beside each, the word line falls through four stages
       (segment, flag, trigger line, OFF), and the cell's read current is 2.5 times smaller. The segments
       still extract at about 12 fF against 18 fF on a data bitline, so the data bitlines have dropped about
       1.3 V when OFF rises and swing about 1.4 V (pattern at tt and ss_cold). The read energy row stays
       pending (Design failures, section Read energy over the limit on the worst word).
     - pattern ``bitline_min_v``, ``swing_at_word_line_fall_v``, ``bitline_drop_at_off_mv`` and
       ``off_to_word_line_fall_ns`` at every corner, ``read_energy_pj`` at tt, ``read_ack_ns`` at ss_cold.
   * - B2
     - The amplifier was 24.3 um wide against a 5.6 um column, with 6.5 to 8 fF of wiring on each node, and
       the dummy rows were drawn at 2.75 um against the 2.6 um of the array's estimate. The wire estimates
       above the leaves used 0.15 fF per um.
     - serious
     - The amplifier and its foot are drawn 5.6 um wide and 19.5 um high, pairs mirrored with dummies. Four nets
       still carry 3.0 to 4.0 fF of wiring (F, SAE, SA, SAB). The array's bitline estimate follows the drawn
       2.75 um row, and every estimate left above the leaves uses 0.25 fF per um.
     - ``signoff/sense_amp.toml`` (DRC, LVS, offset row, the latch-width fault), the layout notes.
   * - B3
     - The model's agreement row could not fail, since six of its seven stages were measured on blocks of the
       macro itself.
     - serious
     - Not built here. The model keeps its stages and follows the new amplifier, segments and word-line off
       through its benches. The stages bench now waits 4 ns after PD falls, since at ss_cold the periphery
       supply is at half of VDD 1 ns after the release and a request before READY inflated the input stage
       to 1.75 ns. The model from block parameters is not built yet.
     - ``model_read_agreement`` and ``model_read_req_to_ack`` at every corner in CI.
   * - B4
     - The worst read's energy window ran to the next REQ and paid for the next write's D and RW.
     - minor
     - A read's window opens at the previous ACK fall, where its own RW, A and D change, and closes at its ACK
       fall, or later at the restore of every data bitline and segment, but never past the next access's first
       input change.
     - pattern ``read_energy_pj``, tests of the window on synthetic waveforms.
   * - B5
     - Neither the datasheet nor a row stated the return-to-zero and cycle times.
     - minor
     - The pattern bench prints ``read_return_ns``, ``write_return_ns``, ``read_cycle_ns`` and
       ``write_cycle_ns``, and the datasheet states them at each corner.
     - pattern at every corner in CI.
   * - B6
     - Every wire estimate and every extracted capacitor is a fixed value, and Seltide uses none of the kit's
       resistors or capacitors, so the RC corners change no figure.
     - minor
     - Stated in the README's Results and under the datasheet's Corners table.
     - README, Results, and the datasheet, Corners.
   * - B7
     - BLBD undershot to -0.10 V in every read, and ``bitline_min_v`` did not look at it.
     - minor
     - ``dummy_min_v`` prints the least segment voltage. The extracted segments stay above -0.06 V at ss_cold
       and sf_cold, since their own weight damps the access gate's and detector's charge.
     - pattern ``dummy_min_v`` at every corner.

Review of the read-path revision
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The first budget of the revision did not close, and F ran to the io row at 20 fF or more.
     - serious
     - The rails, the column's DONE NAND and its Q NAND and driver sit at the amplifier's foot, so F stays
       local (4.0 fF of wiring extracted). The README's budget table lists each part against its measured
       figure by supply.
     - pattern ``energy_core_pj``, ``energy_sense_pj``, ``energy_io_pj`` at tt.
   * - C2
     - Six or seven stages from the trigger to the word line's fall could not reach 0.25 ns.
     - serious
     - Four stages: the segment's detector, its flag on the shared trigger line, OFF, and the word line's own
       pull-down with the drivers' shared supply cut. WLEN is folded into OFF, so WLEN no longer reaches the
       row gates. From OFF to the word line's fall takes 0.10 ns at tt and 0.19 ns at ss_cold, and from the flag
       about 0.34 ns at tt in the block bench.
     - pattern ``off_to_word_line_fall_ns`` at every corner.
   * - C3
     - A four times smaller read current by the access device alone would put the write trip point near 0 V
       at fs_hot.
     - serious
     - Access and pull-up devices both L 1.0, for a read current 2.53 times smaller at tt. The write-trip row
       of our own holds 50 samples at fs_hot and ss_cold at mean less three sigma of at least 0.2 V.
     - ``write_trip`` at fs_hot and ss_cold, ``read_snm`` at every corner.
   * - C4
     - A read word line below VDD would cut the current fivefold at ss_cold and hang reads.
     - serious
     - Not used. The word line swings to VDD.
     - none, the option is dropped.
   * - C5
     - An unsegmented dummy bitline cannot be made light enough, and an AND of per-segment flags would hang
       every read.
     - serious
     - Four segments, each with its own precharge, and the trigger is a wired OR of the segments' flags. The
       restore check before READY and ACK's fall is a NAND of every segment (RESTORED).
     - pattern and startup at every corner, hold at every corner, read_path with 50 samples.
   * - C6
     - The datasheet named no load on Q or ACK, yet a heavier Q load lets ACK precede valid data.
     - minor
     - The datasheet's Pins section limits each to one buf_2 input and 20 fF.
     - pattern ``level_error_pct``, every corner.
