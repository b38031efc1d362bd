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
     - write_margin (wmargin bench), trim_code and the own row pick_margin (trim bench)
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
     - First a stressed pick with VREF raised, whose rows held by construction (R32). It was
       replaced by the trim at a supply between the shifted cell's write Vmins (R47).
     - see R47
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
     - The model takes the measured nominal write margin of each code at that VDD.
     - margin_by_code and trim_code (trim bench); the low-supply trim's agreement rows (R47)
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

Findings on the drawn column, the model and the trim
----------------------------------------------------

After the write column was drawn and the model, the controller and the trim landed, the netlists,
benches and layout were reviewed again with short scratch decks, and the next steps were read
before they were built. R35 to R41 concern the model across supply and the whole macro drawn,
which come later. Each of them says so and stands in no row yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A rising D moving 0.1 ns after CLK was still taken at slow with a 300 ps CLK edge (hold
       0.146 ns), and the hold row moved only a falling D.
     - serious
     - See R44.
     - hold_time (hold bench, the worse input edge at a 300 ps CLK edge, slow, fast and
       sf_cold), timing_hold_cen, _wen, _a, _d (timing bench at a 300 ps edge), and
       `make timing-table` (doc/timing.md)
   * - R31
     - The far cell flips 0.4 to 0.7 ns before the negative pulse, code 0 always writes, and the
       controller returns 0 plus the guard on every die.
     - serious
     - The cell stands (R43). The clamp grew to two 1.2 um fingers, so the bit line is down by
       the plate edge even with VREF raised, and 72.5% of the code-7 undershoot becomes write
       margin at slow. The assist's worth is shown as the write Vmin it buys, and the trim is
       shown deciding at a supply between the Vmins of codes 0 and 7 (R47).
     - own rows assist_gain_ratio (wcode bench), vmin_code0_mv, vmin_code7_mv and the stretch
       row vmin_gain_mv (vmin bench), and the low-supply trim's rows (`make trim-low`)
   * - R32
     - The stressed pick held by construction: its reference sat between the 3-sigma levels of
       codes 1 and 2, and its transistor check was the same nominal write.
     - serious
     - The stressed pick and its four rows are gone. The trim at a supply between the shifted
       cell's write Vmins replaces it, with a cell shifted from the kit's figures rather than
       from the sampled sigma (R47).
     - the low-supply trim's rows (`make trim-low`)
   * - R33
     - nbl measured top_near on BLB, while NBL and DLB went deeper (268.6 and 233.2 mV at fast,
       -40 C).
     - serious
     - The nbl bench prints the lowest NBL and DLB at code 7 from BOOST to the end of the run.
     - own rows nbl_depth_fast and dlb_depth_fast, at most 300 mV at fast, -40 and 125 C
   * - R34
     - Code 0's undershoot figure was the word line's falling edge, and code 1 gave 18.2 mV
       against 23 to 29 mV a code above it at fast.
     - minor
     - Each code's undershoot is taken from BOOST rising to the reclamp (to EARLY falling at
       code 0, whose clamp never opens). The wider clamp and its faster NAND3 open the clamp
       well before the plate edge, and the reclamp comes 157 to 425 ps after the weight-1
       plate's half swing at every corner.
     - own row undershoot_step_evenness (smallest step against half the mean step, every
       corner)
   * - R35
     - The model's read validity came from the access run it is compared with.
     - serious
     - Later work, with the model across supply.
     - not yet
   * - R36
     - The model works at one supply.
     - serious
     - Later work. The low-supply trim writes at the low supply with margins from its own
       block runs and reads at 1.08 V, where the model is characterised.
     - not yet
   * - R37
     - Four columns abutted at their pitch give 84 errors in the kit's deck.
     - serious
     - Later work, with the datapath drawn.
     - not yet
   * - R38
     - The slice is 27.2 um wide against its four columns' 17.6 um.
     - serious
     - Later work, with the datapath drawn.
     - not yet
   * - R39
     - The cell's storage nodes differ by about 7% in junction and wiring capacitance.
     - minor
     - Later work, with a point-symmetric cell.
     - not yet
   * - R40
     - The bank's end units and the data lines see different surroundings.
     - minor
     - Later work, with the datapath drawn.
     - not yet
   * - R41
     - No edge dummies, no fill protection, NBL's N+ far from a tie.
     - serious
     - Later work, with the datapath drawn.
     - not yet
   * - R42
     - GDS files were committed as test cases.
     - minor
     - The rule scripts' tests draw their GDS cases into a scratch folder at each test run, and
       a test fails if any GDS sits under tests/cases.
     - make test (tests/test_rules.py)
   * - R43
     - No cell that needs the assist at slow, 1.08 V keeps the fast corner and the leakage.
     - serious
     - The cell stands. The assist is judged by the write Vmin it buys at slow, -40 C.
     - vmin_code0_mv, vmin_code7_mv, vmin_gain_mv (vmin bench)
   * - R44
     - A delay ahead of each latch would shift setup and hold alike and fail the setup rows.
     - serious
     - ctrl drives LOPEN (a NOR of CLK and BUSY) and LOPENB (an inverter on CLK and a NAND with
       IDLE) to every latch, and the latch has no inverter of its own, so both halves of its
       input gate close together. Three attempts are recorded in doc/design_failures.md. The
       closing still moves with the CLK edge by 55 to 65 ps at slow, so with every setup at most
       0 at a 100 ps edge the hold at a 300 ps edge is 0.082 ns at slow and 0.083 ns at sf_cold
       (0.044 ns at fast), against 0.146 ns before. The hold rows stand in signoff/pending with
       these figures.
     - hold_time and timing_hold_* (unmet, listed), timing_setup_* (met)
   * - R45
     - 200 CPU minutes needs a budget a bench.
     - serious
     - The pattern bench runs at reltol 7e-4, since at every corner it reads the same bits and
       leaves the same cells as at 3e-4 (1e-3 stopped at fs_hot on a time step too small), and
       the decode bench at 1e-3. The offset search runs seven steps with a 5 ps print step (the
       same sigma within 1.1%), the write-margin bisections run in windows about their levels,
       and the model takes the timing deck's searches at a coarser resolution than the
       timing bench. The stressed pick is gone, the setup and hold table, the margin against
       supply and the low-supply trim are make targets, the offset sigma's samples at slow and
       sf_cold (the two smallest) run by a make target, and the README gives the CPU time of
       every bench from a clean-clone run held to two cores (doc/run_time.md).
     - the README's CPU budget and the clean-clone CI run
   * - R46
     - A ratio of margin to undershoot code by code lies inside the bisection's steps.
     - minor
     - The ratio is taken over the whole range: the margin gained from code 0 to code 7 against
       the code-7 far-cell undershoot, both margins bisected in eleven steps and the undershoot
       from the same bench's run.
     - assist_gain_ratio (wcode bench, slow)
   * - R47
     - A far cell shifted by the sampled 3 sigma agrees with the model by construction.
     - serious
     - The far cell is shifted along the static write trip's sensitivity to each of its 24
       device parameters, by the kit's per-device figures, for the Vmins. `make trim-low` picks
       on the model at a supply between that cell's write Vmins, shifts the cell again along the
       sensitivities of the write margin at that supply, and bisects it on transistors at the
       first pass and the code below. The rows are unmet after three attempts, because the
       cell's own mismatch gives 9.0 mV of the samples' 14.2 mV.
     - own rows low_first_pass, low_agreement_first, low_agreement_below, low_first_writes,
       low_below_fails (sweeps/sweeps.toml, recorded in doc/write_assist.md)
   * - R59
     - The boost is timed by gates, so at low supply it came after the flip or hardly at all.
     - serious
     - The clamp's NAND3 has 0.9 um NMOS, so the clamp opens before the plate edge down to
       0.7 V (-86 mV on the bit line at 0.7 V, against -5 mV). BOOST stays timed by ACTD: a boost
       fired from the data line lowered the gain ratio to 0.60 to 0.65, and the six-stage plate
       chain alone takes 4.9 ns at 0.7 V. The nominal cell still flips before the plates fall.
     - vmin_code0_mv, vmin_code7_mv, vmin_gain_mv (vmin bench)
   * - T1
     - The controller added five codes, not the specified one guard step.
     - minor
     - It adds one code, saturated at 7, with no_guard only for a first pass of 7, which replaces
       the G of R26.
     - guard_one_code, controller_bench, trim_code
