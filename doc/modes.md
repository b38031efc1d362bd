# Modes

## Word-line underdrive

With RA high, every access (read and write) raises the selected word line only to VDD less DeltaV. A lower word line weakens the access device against the pull-down, so the read static noise margin grows, and it weakens the write as well. The negative bit line gives the write margin back through the trim code, which is picked with RA as it will be used. RA is static and may change only while CEN is low.

The 16 word-line drivers of rowdec (their PMOS and its well) sit on one rail, VWL, which the block vwl makes next to the drivers. With RA low a 32 um PMOS header ties VWL to VDD. With RA high that header is off, and VWL hangs from a weak header against a pull-down of four devices drawn like the cell's access device. The pull-down conducts only while RA and WLEN are both high, so VWL returns to VDD between accesses and no DC current flows in standby.

The pull-down's gates are driven by an inverter that sits on VWL itself, so each device carries the current of a selected cell's access device at the word line's own level. DeltaV therefore follows the cell's NMOS against the header's PMOS. A 150 fF cap_cmim on VWL holds the charge that a rising word line takes, since the weak header alone would slow its rise by about 200 ps at slow (Design failures, "Word line rose slowly with the underdrive on").

| Port | Direction | Function |
|---|---|---|
| RA | input | the macro's pin, 1 turns the strong header off and arms the pull-down |
| WLEN | input | word-line enable from ctrl, which gates the pull-down |
| VWL | output | source rail of the 16 word-line drivers |
| VDD, VSS | supply | |

| Device | Size (um) | Role |
|---|---|---|
| MHS | PMOS 32/0.13, gate RA | strong header. At 8 um the read split at slow with RA low fell by 26 mV |
| MHW | PMOS 1.3/0.13, gate VSS | weak header, always on, whose width sets DeltaV at slow |
| MT0 to MT3 | NMOS 0.15/0.13 each, gate EN | tracking pull-down, the cell's access device |
| XEN, XENI | NAND2 0.15/0.15, inverter on VWL | EN = RA and WLEN, swinging to VWL |
| XCR | cap_cmim 10 x 10 | reservoir for the rising word line |

We first gave the pull-down its gates at VDD. Then the devices sit in saturation and draw a fixed current while the header's current falls with its drain, so VWL ran away to 78 mV at slow and DeltaV scattered by 21 mV (Design failures, "VWL collapsed with the underdrive on"). With the gates on VWL the drop settles, and in DC runs of the divider alone its sigma over 30 fixed-seed samples is 9 mV at slow. The price is weaker process tracking. DeltaV at sf_cold is only 10 mV below slow, and it grows with temperature and supply.

## DeltaV by corner

The deltav bench (benches/deltav.sp) holds the row decoder and vwl with every word line loaded by 13.3 fF (16 cells' access gates and 7 fF of wire), raises WLEN for 10 ns on row 15 and takes the word line's settled level. It also gives the time from the word line at 50% to within 10 mV of that level, and the standby current 8 ns after WLEN falls, with RA high against RA low. Schematic, nominal devices, `signoff sim signoff/sram64x4.toml deltav --corner typical,slow,fast,sf_cold,fs_hot`:

| Corner | DeltaV (mV) | Word-line high (V) | Settle (ns) | Standby with RA high (nA) | Added by RA high (nA) |
|---|---|---|---|---|---|
| typical | 292.9 | 0.907 | 0.12 | 16.8 | 0.02 |
| slow | 203.9 | 0.876 | 0.38 | 7.3 | 0.67 |
| fast | 352.8 | 0.967 | 0.44 | 487.6 | 2.93 |
| sf_cold | 193.6 | 0.886 | 0.28 | 8.5 | 0.31 |
| fs_hot | 304.9 | 0.775 | 0.51 | 72.3 | 0.72 |

Among the corners at 1.08 V, DeltaV is smallest at sf_cold, where the write is hardest, and largest at fs_hot, where the read is least stable. The fast corner has the largest drop because its supply is 1.32 V and it is hot. The standby current is the decoder's leakage, and RA high adds at most 3 nA to it.

## Sizing at slow

DeltaV is sized at slow (1.08 V, -40 C) so that, with RA high, the far cell at mean less 3 sigma fails at code 0, and the first passing code plus the guard of five codes stays within code 7, which means a first pass of at most 2. A code passes on the model when its nominal margin is at least 3 sigma of the flip level.

The sigma of the far cell's flip level at code 0 with RA high is 24.7 mV (mean 63.0 mV) over the wmargin bench's 30 seeds, against 19.9 mV with RA low (trim bench). It was taken from a scratch run of the write column with a 1.25 um weak header, six-step bisections (2 mV), every device of the deck drawing its own mismatch, vwl's included. 3 sigma is 74 mV, so code 0 must stay below 74 mV and code 2 must reach it.

The gain of a code is small near code 0 with the word line this low: the cell flips slowly near its static trip, and the undershoot, reclamped seven stages after BOOST, ends before the weakened access device has moved the cell. Codes 3 and up add 30 to 37 mV each. Scratch runs on the extracted column, nominal devices, eight-step bisections (1.9 mV), gave:

| Weak header (um) | DeltaV at slow, DC (mV) | Code 0 (mV) | Code 2 (mV) |
|---|---|---|---|
| 0.75 | 263 | 3.8 | 5.6 |
| 1.0 | 232 | 35.6 | 43.1 |
| 1.25 | about 207, interpolated | 61.9 | 73.1 |
| 1.5 | 189 | 80.6 | 99.4 |

The header is 1.3 um, which gives DeltaV = 203.9 mV at slow on the deltav bench. The wcode_ra bench (benches/wcode_ra.sp) bisects the far cell's margin at every code in eleven steps of 0.8 V (0.4 mV), nominal devices, extracted column, `signoff sim signoff/sram64x4.toml wcode_ra --corner slow`:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Margin with RA high (mV) | 66.6 | 65.0 | 79.5 | 109.1 | 144.7 | 179.1 | 216.2 | 249.8 |
| Margin with RA low (mV), trim bench | 258.8 | 280.6 | 299.4 | 315.0 | 330.6 | 340.0 | 352.5 | 361.9 |

Code 0 fails at mean less 3 sigma (66.6 against 74 mV) and code 2 passes (79.5 mV), so the first pass with RA high is 2 and the production code with RA high is 7 (benches/trim_code_ra.inc). Code 1 reads 1.6 mV below code 0, four bisection steps, so the margin is not monotonic there. Both bounds lie within 0.3 sigma, and the sigma of 30 samples is uncertain by about 13%, so another sample set could move the first pass by a code either way. By the trim bench's rule, the guard step with RA high would be four codes, since every span of four codes adds at least 78.1 mV. We keep five, which reaches exactly code 7.

The write margin after trim with RA high, at code 7, over the same 30 seeds (wmargin_ra, benches/wmargin_ra.sp, six steps of 4 mV between 0.12 and 0.376 V), `signoff sim signoff/sram64x4.toml wmargin_ra --corner slow --samples 30`, is 156.3 mV at mean less 3 sigma (mean 242.0 mV, sigma 28.6 mV, samples from 184 to 300 mV). The sigma at code 7 is larger than at code 0, and the figure is about three times the 50 mV that the row asks.

## Read with RA high

Read static noise margin, mean less 3 sigma over 30 fixed-seed samples, with the word line held by its own driver on VWL in the same deck (rsnm_ra, benches/rsnm_ra.sp, post-processed by benches/snm.py). The deck selects row 15 with WLEN high, so the divider draws its current and the level follows each sample's mismatch. Schematic, `signoff sim signoff/sram64x4.toml rsnm_ra --corner typical,slow,fast,sf_cold,fs_hot --samples 30`:

| Corner | Mean less 3 sigma (mV) | Mean (mV) | Sigma (mV) | With RA low, read_snm (mV) | DeltaV over the samples (mV) |
|---|---|---|---|---|---|
| typical | 264.3 | 314.0 | 16.6 | 164.2 | 274 to 314 |
| slow | 265.4 | 318.8 | 17.8 | 190.6 | 187 to 225 |
| fast | 205.1 | 252.3 | 15.7 | 98.1 | 331 to 372 |
| sf_cold | 260.0 | 312.4 | 17.5 | 190.0 | 178 to 212 |
| fs_hot | 192.1 | 241.2 | 16.4 | 91.2 | 286 to 327 |

The figures with RA low are those of the last sign-off run (README). The stretch goal of 120 mV is met at every corner, and the worst corner, fs_hot, gains about 100 mV.

Read access with RA high is the access bench at ra=1 (extracted column), `signoff sim signoff/sram64x4.toml access --corner slow --at temp=-40,125 --at ra=1`:

| Temperature | read_ns, RA high | read_ns, RA low | split_mv, RA high | split_mv, RA low |
|---|---|---|---|---|
| -40 C | 1.428 | 1.525 | 311.4 | 715.6 |
| 125 C | 1.899 | 1.976 | 515.6 | 998.3 |

The lower word line costs more than half of the split at SAE, and the split at -40 C is now the smaller one. read_ns falls because it runs from the word line at 50%, which the slower rise delays, while SAE is timed from WLEN.

## With RA low

The strong header, the reservoir and the enable gate on WLEN stay in the circuit with RA low, so the figures move slightly against the same benches on the previous revision (the macro before vwl), at slow unless the table names a corner:

| Bench | Figure | Before | Now |
|---|---|---|---|
| access, -40 C | read_ns | 1.530 | 1.525 |
| access, 125 C | read_ns | 1.982 | 1.976 |
| access, -40 C | split_mv | 728.0 | 715.6 |
| access, 125 C | split_mv | 1001.3 | 998.3 |
| nbl | top_far_mv | 143.7 | 143.5 |
| nbl | min_step_mv | 18.36 | 18.29 |
| nbl | nbl_mv, dlb_mv | 186.1, 169.9 | 185.9, 170.6 |
| nbl | step_ratio | 0.895 | 0.893 |
| nbl | mid_min_mv | 542.9 | 542.8 |
| nbl | unselected_flips | 0 | 0 |
| wmargin, 30 samples | margin_mv, mean less 3 sigma (mean, sigma) | 307.0 (340.3, 11.1) | 305.5 (339.2, 11.2) |
| pattern, typical | bits_ok, disturbed_cells, q_changes_in_writes, write_read_ok | 128, 0, 0, 1 | 128, 0, 0, 1 |
| pattern | bits_ok, disturbed_cells, q_changes_in_writes, write_read_ok | 128, 0, 0, 1 | 128, 0, 0, 1 |
| power, typical | avg_uw | 90.2 | 90.15 |
| wcode | margin_mv_0, margin_mv_7, gain_ratio | 258.8, 361.9, 0.718 | 258.75, 361.88, 0.718 |
| wcode | codes_written_232, codes_written_code0 | 4, 4 | 4, 4 |
| timing | setup, hold (every input), min_high, min_low | -0.005, 0.085, 0.500, 0.275 | -0.005, 0.085, 0.500, 0.275 |
| timing | min_cycle, clk_q | 5.906, 2.650 | 5.906, 2.650 |
| decode | onehot_errors, addresses_ok | 0, 64 | 0, 64 |
| model, typical | access_error_pct | 0.004 to 0.18 over the five corners | 0.057 |

The figures before for wmargin, wcode, timing, decode, power, the pattern at slow and the model are those of the last sign-off run (README), and the wmargin samples are bisected in 4 mV steps. The split at slow, -40 C moved most, by 1.7%. In scratch runs of the access deck an 8 um header cost 26 mV of it and a 0.3 um enable gate on WLEN about 7 mV, which is why both were changed. With VWL tied straight to VDD and vwl left out, the access bench gives the previous figures exactly. Every row that these benches feed is met as before, and the timing bench's hold stays at the 0.085 ns that signoff/pending already lists.

## Whole macro with RA high

The pattern_ra bench is the checkerboard deck with RA driven high through 200 ohm and the production code with RA high (benches/pattern_ra.sp, written by benches/gen_pattern.py --underdrive). It runs at reltol 5e-4, because at 7e-4 it stopped on a time step too small at slow, 656 ns into the run. CI runs it at slow, and `make pattern-ra` at the other four corners, schematic with the write column extracted:

| Corner | bits_ok | disturbed_cells | q_changes_in_writes | write_read_ok | CPU (s) | Run |
|---|---|---|---|---|---|---|
| slow | 128 | 0 | 0 | 1 | 1022 | CI row, `signoff sim signoff/sram64x4.toml pattern_ra --corner slow` |
| typical | 128 | 0 | 0 | 1 | 1143 | `make pattern-ra` |
| fast | 128 | 0 | 0 | 1 | 1201 | `make pattern-ra` |
| sf_cold | 128 | 0 | 0 | 1 | 983 | `make pattern-ra` |
| fs_hot | 128 | 0 | 0 | 1 | 1046 | `make pattern-ra` |

The four corners were run with the target's command one corner at a time, and none failed.

## Rows

Our own rows in signoff/sram64x4.toml, each from the runs above:

| Row | Limit | Figure | Bench | Corners |
|---|---|---|---|---|
| underdrive_deltav | 150 to 500 mV | 193.6 (sf_cold) to 352.8 mV (fast) | deltav | all five |
| underdrive_settle | at most 1 ns | 0.12 to 0.51 ns (fs_hot) | deltav | all five |
| underdrive_standby | at most 10 nA | 2.93 nA (fast) | deltav | all five |
| read_snm_ra (stretch) | at least 120 mV, mean less 3 sigma | 192.1 (fs_hot) to 265.4 mV (slow) | rsnm_ra | all five |
| ra_code0_fails | at most 74 mV | 66.6 mV | wcode_ra | slow |
| ra_first_pass | at least 74 mV | 79.5 mV | wcode_ra | slow |
| ra_assist_gain | at least 50 mV | 183.2 mV | wcode_ra | slow |
| write_margin_ra | at least 50 mV, mean less 3 sigma | 156.3 mV (mean 242.0, sigma 28.6) | wmargin_ra | slow |
| read_access_ra | at most 4 ns | 1.428 (-40 C), 1.899 ns (125 C) | access at ra=1 | slow |
| read_split_ra | at least 200 mV | 311.4 (-40 C), 515.6 mV (125 C) | access at ra=1 | slow |
| function_ra | 128 bits | 128 | pattern_ra | slow |
| pattern_ra_disturb | 0 cells | 0 | pattern_ra | slow |

The limits of ra_code0_fails and ra_first_pass are 3 sigma of the sampled flip level above. They hold only as long as that sigma does, so a change to the cell, the column or vwl needs the sampled sigma again.

## CPU time

User CPU of each `signoff sim` command on one thread of this machine, models loaded by signoff included:

| Bench | Run | CPU (s) | In CI |
|---|---|---|---|
| deltav | one corner (9.5 s for the five) | 1.9 | all five corners |
| rsnm_ra | one corner, 30 samples (360 s for the five) | 72 | all five corners |
| wcode_ra | slow, 88 transients | 605 | slow |
| wmargin_ra | slow, 30 samples of six transients | 1240 | slow |
| access at ra=1 | slow, -40 and 125 C | 53 | slow |
| pattern_ra | slow | 1022 | slow |

The new rows add about 3,290 s (55 CPU minutes) to a CI run, most of it wmargin_ra, pattern_ra and wcode_ra. With RA low the pattern at typical took 927 s and wmargin at slow 1,430 s on this revision.

## Not run

- With RA low, these benches that hold the row decoder were not run again on this revision: trim, vmin, the timing bench at fast, the model at four of its five corners, the decoder at typical, the pattern at fast, sf_cold and fs_hot, and the crossings.
- With RA high, nothing was run at the crossings, at low supply or with the controller around the model. The model and the controller do not know RA yet, so the code with RA high (7) is set by hand in benches/trim_code_ra.inc from the margins and the sampled sigma above, not picked by the trim bench.
- The power with RA high was not measured.
- The sigma of 24.7 mV comes from a scratch run at a 1.25 um weak header, not from a bench of the configuration, and was not taken again at 1.3 um.
- The vwl block is not drawn.

## Spare column

One spare column can replace any one of the sixteen columns of the array. It is a 17th bit-line pair on the same word lines, built from the drawn write column (wcol: precharge, 16 cells, one mux leg, write driver and boost bank on the macro's TRIM), so every bench simulates it extracted, as it does slice 0's column. Its own I/O (spareio) holds three idle mux legs, which give its data lines the load of a slice's other three ways, a data-line precharge and a StrongARM sense amplifier of the same cell as the slices'. The match logic (redmatch) sits with the column decoder.

| Pin | Direction | Function |
|---|---|---|
| REDEN | input | 1 enables the repair; static, changed only while CEN is low |
| REDCOL[3:2] | input | data bit of the replaced column; static |
| REDCOL[1:0] | input | way of the replaced column in its group of four; static |

### Match and gated controls

An access is repaired when REDEN is high and the latched column address (CA1, CA0) equals REDCOL[1:0]. The match (HIT) is a level for the whole access, because the input latches hold CA until the access has ended. redmatch gates the macro's CSEN, WE, BOOST and SAE with HIT and sends the results to the spare on tracks of their own (SPSEL and SPSELB, SPWE, SPBOOST, SPSAE). On every access that is not repaired, and always with REDEN low, the spare's leg stays off, its driver and clamp stay idle, its bank does not move and its sense amplifier stays in reset (R49, R54).

The gating adds two gates to each of the spare's controls. The spare's leg therefore opens, and its WE, BOOST and SAE rise, about two gate delays after a slice's.

### Repaired write

The spare's driver takes D[REDCOL[3:2]] through a static 4:1 transmission-gate select on the latched data DI3 to DI0. The replaced column is written too, which is harmless since it is never read while the repair is on.

### Repaired read

The spare's sense amplifier fires only on a repaired read. An inverter on each of its StrongARM outputs gives SET and RESET, high once it has resolved. For each slice a pass gate, on while TAKEB is low, takes them to the slice's steering lines ONE and ZERO, and an NMOS holds the lines of the other slices at VSS. TAKEB is low for the slice named by REDCOL[3:2] while REDEN is high, and it is static. In the slice, ONE and ZERO drive two 1 um NMOS added to the sense amplifier (FORCE1 on SETB, FORCE0 on RESETB), which is how a StrongARM sets the output latch anyway. There is no select on Q (R48). Between reads both StrongARMs sit in reset, with SETB and RESETB high, so every steering line is low and the address can change.

The slice's own StrongARM fires on a repaired read as well, and resolves first. The override flips it to the spare's decision while both SAEs are high, against the 1 um PMOS that holds its high side. That takes 0.7 um at sf, -40 C, so 1 um leaves about 1.5 times the width. When the replaced cell reads the other way from the spare, Q first moves to the slice's value and returns within the access. Q is therefore valid only at CLK to Q of the repaired read, and it holds from one read to the next, through write and idle cycles, because the steering lines move only while the spare's SAE is high.

The spare's path is longer than a slice's: SPSAE comes about 0.25 ns after SAE at slow, then the spare resolves, SET reaches the slice and the override flips its StrongARM. CLK to Q of a repaired read at slow is 3.33 ns against 2.65 ns for a plain read.

The override devices add their drain junction to SETB and RESETB of every sense amplifier, so a plain read is slightly slower than before the spare was added. At slow the sense amplifier's SAE to Q delay went from 526.7 to 534.4 ps and the read access from 1.531 to 1.533 ns at -40 C and from 1.982 to 1.989 ns at 125 C, The offset sigma moved from 24.6 to 24.9 mV, within the search's 2.3 mV step, and the read split from 728.0 to 728.1 mV (saoffset with 30 samples and access, `signoff sim` at slow, before and after). On the latch nodes the same devices had cost 42 ps.

### Blocks

| Block | File | Content |
|---|---|---|
| redmatch | spice/redmatch.sp | compare of CA with REDCOL[1:0], gating of CSEN, WE, BOOST and SAE, decode of REDCOL[3:2] to TAKEB0 to TAKEB3, 4:1 data select |
| spareio | spice/spareio.sp | three idle mux legs, dlpre, sa, two steering inverters and a pass gate and hold NMOS for each slice's ONE and ZERO |
| spare | spice/spare.sp | assembly of wcol and spareio with the data-line wire |
| sa | spice/sa.sp | SETB and RESETB brought out as ports, and the override NMOS on them from FORCE1 and FORCE0 |

array.sp places the spare beside the four slices and carries the steering wires (9 fF each). sram64x4.sp places redmatch and carries the spare's gated tracks (10 fF each).

### Testbenches

- **repair** (benches/repair.sp, written by benches/gen_repair.py): a reduced deck of the twelve input latches, ctrl, rowdec, coldec, redmatch, slice 1 and the spare, with the three absent slices as capacitors on the shared lines. Way 2 of the slice is a bench copy of the array's column whose row-15 cell has its storage node shorted to VDD through 100 ohm, so it is stuck at 1. REDCOL is 0110. Over 16 cycles of 10 ns the deck writes 0 to the stuck cell and reads it with REDEN low, raises REDEN in an idle cycle, then writes and reads rows 0, 4 and 15 of ways 1, 2 and 3. Every read is sampled as the next rising CLK edge starts, after the latches have opened for the next address, and Q is checked through every write and idle cycle. CLK to Q is taken on the repaired read of the stuck cell, where Q falls on the spare's decision alone. The deck runs at reltol 7e-4, as the pattern bench does; at 1e-4 an earlier build of the steering gave the same reads and holds at slow, and the final circuit a CLK to Q 65 ps shorter (3.266 ns).
- **sparenbl** (benches/sparenbl.sp): the write column of data bit 0 with its read path (benches/wcolumn.inc), redmatch and the spare, at code 7. It writes 1 to row 15 three times, with REDEN low, with REDCOL on another way, and on a repaired write, and reports the spare's NBL and DLB below VSS in each, the spare's far-cell undershoot from SPBOOST rising to the reclamp, and whether the spare's far cell was written when it should not be.
- **leakage_spare** (benches/leakage_spare.sp): the leakage bench's own array with a 17th column, 16 rows by 17 columns in standby.

### Results

`signoff sim` of each bench at the corners of its rows, with wcol (slice 0's column and the spare's) extracted and the rest on the schematic.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| repair_off_misses | at least 1 read | 1 | typical, slow |
| repair_reads | at least 7 reads | 7 | typical, slow |
| repair_q_hold | 0 changes | 0 | typical, slow |
| repair_clk_q | at most 5 ns | 3.331 ns (2.342 ns at typical) | slow |
| spare_nbl_off, spare_dlb_off | at most 300 mV | 0.19 and 0 mV at -40 C, 0.16 and 0 mV at 125 C | fast |
| spare_nbl_depth, spare_dlb_depth | at most 300 mV | 277.0 and 250.8 mV at -40 C, 272.4 and 241.8 mV at 125 C | fast |
| spare_idle_flips | 0 cells | 0 | fast |
| spare_undershoot_far | at least 120 mV | 142.8 mV | slow |
| leakage_spare (stretch) | at most 2 uA | 1.609 uA | fast |
| leakage_spare_mismatch (stretch) | at most 2 uA, each of 10 samples | 1.748 to 1.871 uA | fast |

With REDEN low the spare's data line never leaves VDD and its NBL stays within 0.2 mV of VSS, the same with REDEN high on another way. On a repaired write the spare's NBL and DLB come within 3 mV of slice 0's (279.5 and 252.8 mV at fast, -40 C), since its three idle legs give its data lines a slice's load. The pattern bench at typical with the spare in, REDEN low, reads 128 of 128 bits and leaves no cell disturbed, and the power bench gives 93.5 uW at typical against 90.2 uW before the spare (the spare's precharge and the loads on the shared lines).

CPU time of one `signoff sim` on one thread, user time from /usr/bin/time:

| Bench | Corner | CPU |
|---|---|---|
| repair | typical | 110 s |
| repair | slow | 97 s |
| sparenbl | fast, -40 and 125 C (two runs) | 106 s |
| sparenbl | slow, -40 and 125 C (two runs) | 140 s |
| leakage_spare | fast, nominal and 10 samples | 79 s |
| pattern | typical, with the spare | 1,041 s (892 s for the same deck before the spare) |

### Not run yet

- The repair bench at fast, sf_cold and fs_hot, and the crossings.
- A whole-macro pattern with the repair on, and the setup and hold of REDEN, REDCOL and of A and D with the repair on.
- The pattern at the other four corners with the spare in, and a whole `signoff run`.
- The model does not know the spare: its leakage counts 256 cells, and its read time is that of a plain read.
