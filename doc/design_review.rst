Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. The table keeps
each finding with its failing case, how serious it is, what was done and which run covers it.
"Not yet" means the part that covers it comes later, and the item stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input latches reopened while the word line, WE and BOOST were still up, so new data
       reached the write driver mid-write and a word-line glitch could copy a row.
     - serious
     - The access is self-timed from CLK rising. LOPEN is the busy NOR of ACT and the delayed
       tail, so the latches open only once the word line, WE and BOOST are down. WLEN enters the
       low predecoder.
     - pattern bench, inputs moving 1.0 ns after each rising edge, alternating data
   * - R2
     - One guard step (about 27 mV at slow) cannot carry a just-passing code to 50 mV of margin.
     - serious
     - The model passes a code when the cell at mean less 3 sigma flips, with the measured margin
       of that code, and the guard step is G codes that add at least 50 mV (see R26).
     - write_margin (wmargin bench), trim_code and the own rows pick_margin and
       stressed_pick_margin (trim bench)
   * - R3
     - The trim bench could not see sigma, because rows without samples load nominal models.
     - serious
     - The trim bench runs its own 30 fixed-seed samples of the far cell's write at code 0, on the
       kit's mismatch sections with the wmargin seeds, and prints the sigma it used (17.4 mV at
       code 0, against wmargin's 12.5 mV at code 5).
     - trim_code (trim bench, slow)
   * - R4
     - A physical checkerboard with column = row mod 4 makes every word 0000 or 1111, and Q holds
       between reads, so a dead SAE still passes 120 of 128 bits.
     - serious
     - 0101 on even rows and 1010 on odd rows, cells preset to the inverse of the first write,
       Q preset to the inverse of the first read, the inverse read from row 15 down, each bit
       judged at the end of its own read cycle.
     - function_typical, function_corners; the planted fault sae_from_act (SAE from ACT) must
       fail read_split on the access bench, whose corners are short
   * - R5
     - The model's access time used the bit-line capacitance alone and counted the word-line delay.
     - serious
     - The model takes its read time from the ctrl, sdelay, rowdec and sa block delays on the
       access bench's edges, and the split decides only data or X.
     - model_access (model bench, all five corners)
   * - R6
     - The smallest MIM broke MIM.f and TM1.a.
     - serious
     - Units of 1.15 um MIMs, TopMetal1 widened to 1.64 um when drawn (the drawn units are 1.5 um,
       R22).
     - DRC of the drawn wcol (signoff/wcol.toml)
   * - R7
     - The ballast bank overshot at fast, and series midpoints had no DC path.
     - serious
     - Series pairs only, every unit on NBL, each midpoint held by a PMOS to VDD outside the
       boost (see the second review, case 2).
     - nbl bench at every corner, Cp printed by the nbl bench
   * - R8
     - The controller wrapped from code 7 to code 0.
     - serious
     - The controller saturates at 7 and flags a missing guard step or no pass.
     - controller_bench (cases with first pass at 0, 7 - G, 8 - G, 7 and none); the planted
       fault guard_not_added
   * - R9
     - The off pull-down and the clamp turn on when NBL goes below VSS with their gates at VSS.
     - serious
     - Their gate inverters return to NBL, so an off gate follows NBL down.
     - nbl bench (level at the end of the window), undershoot_top at every corner
   * - R10
     - A stuck row-address bit still reads 128 of 128.
     - serious
     - Own decode bench over all 64 addresses.
     - decode bench at typical and slow
   * - R11
     - The boost window followed the bench clock.
     - minor
     - The window is self-timed by sdelay, and the nbl bench drives its column through ctrl.
     - nbl bench
   * - R12
     - The pattern bench may take 23 to 40 minutes a corner.
     - minor
     - No forced time step between edges (maximum step 2 ns), KLU, only the needed nodes saved.
       The measured time is in the README.
     - CI run of the pattern bench
   * - R13
     - The hardest write can be hot rather than cold, depending on the access length.
     - serious
     - The cell was chosen from a static and dynamic write-trip sweep over the five corners and
       sf at 125 C, 1.08 and 1.32 V (doc/bitcell.md). The chosen cell writes without assist at
       every point.
     - doc/bitcell.md; function_corners
   * - R14
     - The undershoot is a short pulse, and smaller at the far cell.
     - serious
     - The wmargin bench raises the write driver's low reference within the macro's own
       word-line pulse, and the undershoot rows name their node.
     - write_margin, undershoot_top, undershoot_top_fast
   * - R15
     - A clamp left open after the pulse let a non-flipping cell pull its bit line up, and the
       falling clamp gate coupled NBL down at code 0.
     - serious
     - The clamp follows BOOST two gates later and the plates seven, on both edges, so it closes
       before the plates rise. It opens only when a code is set (ASSIST).
     - nbl bench at code 0, pattern bench
   * - R16
     - The sense enable and the read current do not track over temperature.
     - serious
     - The access bench reads the value opposite to the last Q and prints the split at SAE at
       every corner and at slow, 125 C.
     - read_access at -40 and 125 C, own split row
   * - R17
     - The pattern bench did not look at 192 of the 256 cells, nor at Q during writes.
     - minor
     - The pattern bench also scores every cell at the end, Q changes during writes and
       deselected cycles, and a write then read of one word.
     - own rows pattern_disturb, pattern_q_hold, pattern_write_read

Findings of the second review
-----------------------------

A second reading of the plan and the specification raised five more cases. Each was checked with
the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A model that passes a code only with about 23 mV to spare, plus one guard step, can leave a
       trimmed macro below 50 mV while write_margin and trim_code both pass.
     - serious
     - The cell writes without assist, so code 0 holds about 250 mV at slow and every pair of
       adjacent codes holds 50 mV (wmargin bench). The production code is the first pass plus a
       guard step (R26). The model's write check passes a code when the cell at mean less 3 sigma
       flips, as silicon does.
     - write_margin, trim_code, pick_margin (trim bench)
   * - S2
     - Series midpoints held by an NMOS to VSS fall to -0.6 to -0.8 V in the boost and forward-bias
       its junction next to the cells.
     - serious
     - Each midpoint is held at VDD by a PMOS outside the boost, so it falls to about VDD/2.
       At fast the lowest midpoint is +0.58 V.
     - own row boost_midpoint (nbl bench, every corner)
   * - S3
     - No run held the read split against the sense amplifier's offset, and the measured offset is
       larger than the 12 mV budget.
     - serious
     - The offset sigma is 25 to 31 mV (saoffset bench, 30 samples a corner), so six sigma with the
       mean and the history term needs 197 mV at fast. The weakest split is 824 mV (slow, -40 C).
     - own rows sa_offset_sigma, read_split, read_split_slow_hot
   * - S4
     - A trim test that writes the checkerboard and its inverse can pass a code without flipping a
       cell that is hard to write in one direction when the macro already holds the checkerboard.
     - serious
     - The controller writes and reads the inverse, the checkerboard and the inverse again at each
       code, and its bench has a cell that is 35 mV harder to write to 1, with the checkerboard
       preloaded.
     - controller_bench (case weak_cell)
   * - S5
     - The Cp window of 28 to 55 fF ignored the loss at the far cell, so a drawn column of 45 fF
       would miss 120 mV at slow.
     - serious
     - The first nbl runs showed the loss (40 mV at slow) and a further 50 mV lost to the clamp's
       gate charge. The gate charge now goes to VSS and the units are 1.3 um MIMs, so the far cell
       sees 135 mV at slow with Cp near 33 fF. Cp stays in the nbl bench's output, and the drawn
       column must keep it where undershoot_top still holds at slow.
     - undershoot_top, undershoot_top_fast, cp_ff of the nbl bench, with the drawn column
       extracted

Findings on the first cut
-------------------------

The landed first cut was reviewed with short scratch decks, one bench at one corner each, and the
next steps were read before they were built. Each case below was reproduced or measured on the
circuit as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - At slow with VREF at 0.232 V, between the margins of code 1 (227.5 mV) and code 0
       (236.9 mV), the far cell was written at code 0 and not at code 1. Reproduced on the
       first-cut netlist: codes 0, 2 and 3 write, code 1 does not.
     - serious
     - The clamp closes again seven stages after BOOST, about 0.3 ns after the plate edge, so a
       cell that has not flipped can charge the floating NBL only while the pulse lasts (see R25).
     - own rows margin_by_code (wcode bench, smallest rise of the margin from one code to the
       next, at least 0 mV, 9.4 mV), code_one_case (codes 0 to 3 at 0.232 V; 3 of 4, since code
       0's own margin on the drawn column is 227.5 mV, so it stands unmet in signoff/pending) and
       code_zero_level (codes 0 to 3 at code 0's own margin, 4 of 4), all at slow
   * - R19
     - A guard of two codes adds about 22 mV of margin, not 50 mV.
     - serious
     - Superseded by R26.
     - see R26
   * - R20
     - With VREF at VSS the far cell flips before BOOST rises, so no row sees the assist decide
       anything, and a controller that never steps would still pass trim_code.
     - serious
     - The trim bench repeats the pick with VREF raised halfway between the 3-sigma levels of
       codes 1 and 2 (or 0 and 1, the wider gap), and checks on nominal transistors with VREF a
       further 3 sigma up that the first code that writes is the model's first pass.
     - own rows stressed_first_pass, stressed_agreement, stressed_check_distance and
       stressed_pick_margin (trim bench, slow)
   * - R21
     - The latches closed 0.46 to 0.71 ns after CLK, so the next cycle's inputs from a flip-flop
       on the same clock could be taken into the running access.
     - serious
     - The latches close from the CLK pin through one NOR gate. A falling input is held 0.018 ns
       at slow (hold bench), a rising one 0.090 ns, because the latch's PMOS closes one inverter
       after its NMOS (timing bench, doc/design_failures.md). Every bench moves its inputs 0.1 ns
       after the rising edge, and the controller's flow is constrained with 0.090 ns.
     - own rows hold_time (hold bench) and timing_hold_cen, _wen, _a, _d (timing bench), slow
       and fast, at most 0.1 ns; the fault latch_enable_from_act (0.64 ns at slow) must fail
       hold_time
   * - R22
     - Extraction could add only about 8.5 fF to the written bit line before undershoot_top
       failed at slow.
     - serious
     - The column was drawn and extracted before the bank's unit was set, and the unit grew
       from 1.3 to 1.5 um. With the drawn column, Cp is about 53.5 fF at slow and the far cell
       sees 139.5 mV, and about 15 fF more would still meet 120 mV. At fast, -40 C the mux end
       sees 189.3 mV against the 300 mV bound.
     - undershoot_top and undershoot_top_fast with the column extracted, drawn_undershoot_top
       (colnbl bench, signoff/wcol.toml), Cp printed by the nbl bench
   * - R23
     - Precharge fought the write driver's pull-down for about 0.37 ns at the end of a write,
       and NBL rose to +300 mV.
     - minor
     - WE ends with ACTD and PREB waits twelve stages after it: at slow the pull-down gate is low
       about 0.29 ns before PREB crosses half the supply (schematic).
     - nbl bench's own figure nbl_after_mv (the NBL peak after the write, now the plates rising
       against the closed clamp); power row
   * - R24
     - The read margin row holds by 21 mV and the leakage stretch row by 24%, and the nominal
       leakage reads about 12% below arrays with every cell's own mismatch.
     - minor
     - The cell stands. An own stretch row holds the array leakage at fast with every cell
       drawing its own mismatch, ten fixed-seed samples, each under 2 uA.
     - leakage (stretch), own stretch row leakage_mismatch
   * - R25
     - Floating NBL only from the plate edge removes about 0.25 ns of a 2.4 ns float and would
       not mend R18.
     - serious
     - The float ends shortly after the plate edge instead. On the first-cut netlist, a reclamp
       11 or 9 stages after BOOST still lost code 1 at 0.232 V, and 7 or 5 stages wrote all four
       codes; the driver uses 7.
     - margin_by_code, code_one_case
   * - R26
     - The guard step must add 50 mV of margin at slow, which two codes did not.
     - serious
     - The guard step is G codes, the fewest that add at least 50 mV of write margin at slow from
       every code where it fits, from the margin by code that the trim bench measures. The
       controller adds G, saturates at 7 and flags no full guard and no pass.
     - margin_by_code, trim_code, controller_bench
   * - R27
     - The model's credit per code did not match the transistors.
     - serious
     - The model takes the measured nominal write margin of each code at that VDD, and the
       stressed VREF comes from the trim bench's own 3-sigma figure.
     - stressed_first_pass, stressed_agreement, stressed_check_distance (trim bench)
   * - R28
     - Closing the latches from the clock could still leave 0.2 ns of hold time, and tied
       precharge to CLK falling.
     - serious
     - The latch enable is a NOR of the CLK pin and BUSY, one stage, while PREB keeps its own NOR
       of ACT and ACTE, so the clock's duty cycle moves no precharge edge.
     - hold_time, pattern bench at every corner
   * - R29
     - The planned additions would add 160 to 210 CPU minutes, and stripping col's wire loads
       for LVS would strip them from every undrawn column.
     - minor
     - col is split into colcore, which LVS compares and which holds no estimated load, and col,
       the wrapper with the bit-line load for the twelve undrawn columns. The write-margin,
       undershoot, margin-by-code and access benches run one write column with its read path
       (benches/wcolumn.inc) instead of a whole slice. The circuit faults aim at the short hold
       and access benches, the trim bench's samples and margins run on that one column, and the
       margin by code moved from the wcode bench to the trim bench so it is simulated once.
     - the README's CPU times and CI wall time
