# Write assist

The write driver pulls the low-going data line to NBL, and NBL rests on the write reference VREF (VSS in the array) through the clamp. During the boost window the clamp opens, if the trim code is nonzero, and the bank's plates fall, so NBL and the selected bit line are pushed below VSS. The bank holds seven units (weights 1, 2 and 4), each two 1.5 um MIMs in series, and every unit stays connected to NBL at every code, so the step per code is VDD·u/(Cp + 7u).

The undershoot is a pulse. The clamp opens two gates after BOOST, the plates fall seven gates after it, and the clamp closes again seven inverter stages after BOOST, about 0.4 ns after the weight-1 plate's half swing at slow and 0.16 ns at fast (reclamp_gap_ps). The clamp's NAND3 has 0.9 um NMOS, because three 0.45 um devices in series opened the clamp only with the plate edge at 1.08 V and not at all at 0.7 V (Design failures, "Clamp stayed closed at low supply"). While NBL floats, a cell that has not flipped yet pushes its pull-up current into it, so a long float cost a low code more margin than its units gave back (Design failures, "Code 1 wrote worse than code 0"). Once the clamp has closed again, the write goes on at VREF until the word line falls, as it does at code 0.

The clamp is two 1.2 um fingers. Besides holding NBL at VREF, it carries the pull-down's current to VREF while the bit line discharges. With VREF raised, as in the margin benches, the clamp and the pull-down have little gate drive left, and a single 0.6 um clamp left the bit line well above its final level when the plates fell, so the boost was spent on the discharge (Design failures, "Raised VREF spent the boost on the discharge").

The boost window is the macro's own. BOOST rises one sdelay after ACT, and the word line falls one sdelay later, about 1.7 ns after BOOST at slow. WE ends with BOOST, and PREB waits twelve stages more, so the pull-down has let go before precharge starts.

## Benches

Every write-assist bench of sram64x4.toml runs one write column (the drawn and extracted wcol) with the macro's ctrl, rowdec and coldec, the data-line precharge, the sense amplifier and the three other mux legs of its data bit (benches/wcolumn.inc). The word, select and control lines carry the other data bits and the macro's wire as capacitors, one value a wire with its basis in the include. Every input comes from a bench source through 200 ohm, and a single CLK edge at 0.5 ns starts a write of 1 to row 15, way 0, the far cell. Writing 1 pulls BLB to NBL. Every cell starts at 0, so the 15 unselected cells of the written column hold their high node on BLB, the side that goes negative.

The operating point is solved with the `.ic` states held, rather than with `uic`. Each run is one mismatch sample and keeps its draw across `alterparam` and `reset`.

- nbl loops the code 0 to 7 in one run. The undershoot of the bit line is its lowest value from BOOST rising to the reclamp, the clamp's gate rising again through VDD/2. At code 0 the clamp never opens, and EARLY falling ends the window. The extraction is capacitance only, so the bit line is one node and its far cell and mux end read the same. After the word line falls, the mux is off and the bit line floats until precharge, and the falling word and select lines couple it some tens of mV below VSS at every code, so that dip is left out. step_ratio is the smallest rise from one code to the next over the mean rise from code 0 to 7. At code 7, nbl_mv and dlb_mv are the lowest NBL and DLB from BOOST rising to the end of the run, end_mv is the undershoot at BOOST falling, and reclamp_gap_ps is the reclamp less the weight-1 plate's half swing. unselected_flips counts the other cells of the column that end flipped at code 7. nbl_after_mv is the highest NBL after BOOST falls. The deck fails if the far cell is not written at any code.
- Cp comes from the NBL step as the plates fall at code 7, with Cp = 7u(VDD/ΔV - 1). The unit u is half the charge that a bench copy of one unit MIM takes from VDD. The cell drains NBL during the plate edge, so Cp reads slightly high.
- wmargin raises VREF, which lifts the whole assisted low level (clamp and pull-down alike), and bisects for the highest VREF that still writes the far cell within the macro's own word-line pulse, at the production code. The range is 0.20 to 0.456 V in 6 steps, so the resolution is 4 mV. A write counts when Q is above QB by more than VDD/2 at 8 ns. The deck fails if the bisection never moves one of its bounds.
- wcode runs on nominal devices at slow. It takes the code-7 far-cell undershoot with VREF at VSS over the nbl window, then the same bisection as wmargin at codes 0 and 7, in eleven steps (0.4 mV). gain_ratio is the margin gained from code 0 to code 7 over that undershoot. It then writes the far cell at codes 0 to 3 with VREF at 0.232 V, the failing case of the first cut, and again with VREF at code 0's own margin on this circuit.
- trim (benches/trim.py with the deck benches/trim_write.sp) runs the same bisection at every code on nominal devices at slow and prints the smallest rise of the margin from one code to the next, then 30 mismatch samples at code 0, and the pick described under Trim code.
- colnbl (signoff/wcol.toml) drives the drawn column alone at the top code, with every control line from a bench source through its driver's output resistance and a 100 ps edge, and the data lines loaded by the devices of the undrawn blocks that touch them.

## Undershoot

With the column extracted, nominal devices, from the sign-off run (`make test`), nbl bench at each corner (fast at -40 C from the fast corner's second temperature):

| Corner | top_far_mv | step_ratio | nbl_mv | dlb_mv | reclamp_gap_ps | unselected_flips | end_mv | cp_ff | mid_min_mv | nbl_after_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 172.7 | 0.93 | 229.7 | 208.1 | 257 | 0 | 30.9 | 52.3 | 580.5 | 63.9 |
| slow | 143.7 | 0.89 | 186.1 | 169.9 | 425 | 0 | 29.4 | 52.8 | 542.9 | 46.2 |
| fast | 195.5 | 0.88 | 271.4 | 242.6 | 171 | 0 | 26.5 | 52.9 | 630.8 | 93.1 |
| sf_cold | 147.3 | 0.88 | 192.7 | 175.6 | 290 | 0 | 30.7 | 51.6 | 535.9 | 56.8 |
| fs_hot | 159.7 | 0.93 | 212.5 | 193.9 | 348 | 0 | 23.7 | 55.9 | 517.0 | 60.0 |
| fast, -40 C | 208.5 | 0.93 | 279.5 | 252.8 | 157 | 0 | 35.6 | 51.5 | 617.7 | 84.9 |

Undershoot by code (far_mv_0 to far_mv_7, mV), same runs:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 0.0 | 31.6 | 55.4 | 78.3 | 101.2 | 124.9 | 149.1 | 172.7 |
| slow | 0.1 | 26.4 | 46.1 | 64.5 | 85.7 | 104.2 | 124.3 | 143.7 |
| fast | -0.3 | 34.0 | 62.0 | 89.4 | 117.2 | 144.4 | 171.0 | 195.5 |
| sf_cold | 0.1 | 28.8 | 48.3 | 66.8 | 87.3 | 106.4 | 127.0 | 147.3 |
| fs_hot | -0.1 | 27.5 | 50.4 | 72.5 | 94.3 | 116.5 | 138.5 | 159.7 |
| fast, -40 C | 0.0 | 38.3 | 66.0 | 93.7 | 122.9 | 150.7 | 179.7 | 208.5 |

Every undershoot row holds: undershoot_top (at least 120 mV) by 24 mV at slow, undershoot_top_fast (at most 300 mV) by 91 mV, NBL and DLB at fast (at most 300 mV, own rows nbl_depth_fast and dlb_depth_fast) by 20 and 47 mV at -40 C, undershoot_monotonic by 17 mV, the smallest step against half the mean step (own row undershoot_step_evenness) at 0.88 at fast, and write_disturb with no flip. Code 0 reads zero, since its clamp never opens and the window ends before the word line falls. The drawn column alone (colnbl, `signoff run signoff/wcol.toml`) gives 142.0 mV at slow to 195.3 mV at fast.

nbl_after_mv is the bank's plates rising when BOOST falls, against the closed clamp. The pull-down has let go by then, so the bump stays on NBL and does not reach the bit line. The 2.4 um clamp holds it to 47 to 91 mV, against 174 to 275 mV with the 0.6 um clamp.

### Bound on Cp

The drawn column puts about 53 fF on the pulled-down node at slow, against about 33 fF for the schematic without wiring. With the 0.6 um clamp, capacitance added to the written bit line in a copy of the nbl deck at slow, code 7, gave 139.5 mV (+0 fF), 129.1 mV (+8 fF), 119.8 mV (+16 fF) and 114.7 mV (+20 fF), so undershoot_top at slow held while Cp stayed under about 69 fF. That sweep was not repeated with the wider clamp, which starts from 143.1 mV. The unit was raised from 1.3 to 1.5 um for that margin, after the column's wires had been extracted with 1.4 um units (129.6 mV at slow). The units cost 14 MIMs of 2.25 um2. The bound at fast is closer. Since the clamp opens fully before the plate edge, NBL reaches 279.5 mV at fast, -40 C, against 300 mV. By the step formula, a Cp about 4 fF smaller would reach the limit.

## Write margin

The margin at slow with the production code (1), from the wmargin bench's 30 fixed-seed samples in the sign-off run, column extracted:

| Figure | Value (mV) |
|---|---|
| Mean | 277.8 |
| Sigma | 20.5 |
| Mean less 3 sigma | 216.2 |

The locked minimum is 50 mV. The bisection runs from 0.20 to 0.36 V in five steps (5 mV), a window that holds every sample (225 to 310 mV) with 25 mV of room below and 50 mV above; a sample outside it stops the deck. At slow with nominal devices and VREF at VSS, the far cell flips before BOOST rises, so the assist plays no part in that write. It matters only once VREF is high enough to slow the write past the start of the boost, which is what the margin measures.

### Gain of the assist

From the wcode bench in the sign-off run (slow, nominal devices, column extracted, both margins bisected in eleven steps):

| Figure | Value |
|---|---|
| margin_mv_0 | 258.75 mV |
| margin_mv_7 | 361.88 mV |
| gain_mv | 103.13 mV |
| undershoot_mv_7 | 143.71 mV |
| gain_ratio | 0.718 |

The own row assist_gain_ratio asks at least 0.7. The single 0.6 um clamp gave 0.55 (76.6 mV for 139.5 mV), and the 2.4 um clamp with the 0.45 um NAND3 gave 0.76 for a shallower 137.7 mV. Codes 0 to 3 all write at 0.232 V and at code 0's own margin (code_one_case and code_zero_level).

### Boost against the write

BOOST is still timed by ACTD. The table gives one write of code 7 at slow, -40 C, VREF at VSS and nominal devices, from a copy of the nbl deck on the extracted column with VDD stepped and a 40 ns run. Times are from the start of the run, and CLK rises at 0.5 ns. The flip is Q crossing QB.

| VDD (V) | Word line up (ns) | Flip (ns) | BOOST (ns) | Plates (ns) | Word line down (ns) | Lowest BLB (mV) | Lowest NBL (mV) |
|---|---|---|---|---|---|---|---|
| 1.08 | 1.68 | 2.10 | 2.60 | 3.19 | 4.33 | -143 | -186 |
| 0.9 | 2.76 | 3.60 | 3.94 | 5.10 | 6.74 | -119 | -151 |
| 0.8 | 4.48 | 6.01 | 5.79 | 7.87 | 10.04 | -103 | -126 |
| 0.7 | 10.03 | 13.75 | 11.04 | 15.90 | 19.13 | -86 | -105 |

The nominal cell flips before the plates fall at every supply, by 1.1 ns at 1.08 V and 2.2 ns at 0.7 V, so the boost reaches only a cell whose write is slow, as in the margin benches. The plates fall while the word line is still high, at least 1.1 ns before it falls, and the clamp opens before the plate edge at every supply in the table. The six-stage plate chain takes most of the time, 4.9 ns at 0.7 V. A boost fired from the data line did not help (Design failures, "Boost fired from the data line bought less margin").

## Trim code

The trim bench measures, at slow on the extracted column, the nominal write margin of every code by the wmargin bench's bisection (0.12 to 0.52 V in 7 steps, 3.1 mV), and the sigma of the far cell's flip level over 30 fixed-seed samples at code 0 on the kit's mismatch sections (5 steps of 6.25 mV about the nominal level). It writes both into the model's parameter file, runs the controller around the model in Icarus and compares the pick with benches/trim_code.inc. Figures from the trim bench in the sign-off run:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Margin (mV) | 257.5 | 282.5 | 301.3 | 316.9 | 329.4 | 341.9 | 351.3 | 360.6 |

Every code writes at least as well as the one below it, by 9.4 mV at the least (own row margin_by_code). The first cut had code 1 9.4 mV below code 0.

The sigma at code 0 is 19.8 mV about a mean of 254.6 mV, close to wmargin's 20.5 mV at code 1, and the model uses it for every code. A code passes on the model when its nominal margin less 3 sigma is above the write reference. At the reference of the array (VSS) code 0 passes with about 199 mV to spare, because the cell writes with no assist at every corner (doc/bitcell.md).

The controller adds one guard step of one code to the first pass, so it picks 0 + 1 = 1, the code in benches/trim_code.inc that every transistor bench runs (trim_code, 0 codes off). Code 1 holds 223.1 mV at mean less 3 sigma on the model's figures (own row pick_margin), and 216.2 mV in the wmargin bench's own samples. Only a first pass at code 7 leaves no room for the guard step, and the controller flags that case.

The failing case of the first cut, VREF at 0.232 V at slow, now writes at all of codes 0 to 3 (own row code_one_case, 4 of 4), since code 0's own margin rose to 257.5 mV with the wider clamp. At code 0's own margin all four codes write as well (own row code_zero_level).

### Trim at a low supply

At 1.08 V code 0 passes on every die, so the pick decides nothing there. `make trim-low` runs the trim where code 0 fails for the shifted far cell (Write Vmin below): halfway between that cell's write Vmins of codes 0 and 7, at slow. The bench (benches/trim_low.py, rows in sweeps/sweeps.toml) does the following:

- It finds the shifted cell and its two Vmins as the vmin bench does, and takes the supply halfway between them.
- At that supply it bisects the nominal margin of every code (-0.16 to +0.64 V in 8 steps) and the flip level of 30 fixed-seed samples at code 0 (the trim bench's seeds, 8 steps of 1.56 mV over 0.4 V). A sample whose control does not complete an access there says nothing of its cell, so it is counted and left out of sigma.
- It writes those margins and that sigma into the model's parameter file, with the block runs at 1.08 V, and runs the controller around the model. The bench drives the model's supply at the low level in write cycles and at 1.08 V in read cycles, as a write-Vmin screen does, because the read path's split at SAE is below the model's six-sigma floor at the low supply (about 113 mV at 0.75 V in a scratch run of the access deck at slow). The clock is 400 ns and the inputs move half a period after the edge, so no window of the 1.08 V timing applies.
- At that supply it takes the far cell's own sensitivities: the code-0 margin with each of the cell's 24 device parameters moved 2 kit sigma up and down (8 steps of 0.625 mV in a window of 80 mV either side of the nominal level), by central differences. It shifts the cell along those sensitivities to mean less 3 sigma of this margin, and prints that kit sigma beside the sampled one.
- On the transistors it bisects that shifted cell's margin at the model's first pass and at the code below (-0.10 to +0.10 V in 7 steps, 1.56 mV), and compares each with the model's figure, the nominal margin less 3 sigma, in standard errors of 3 sigma from the samples (3 sigma divided by the root of twice the samples less one, about 13% of 3 sigma). The cell shifted along the static trip's sensitivities (the vmin bench's cell) is bisected at the same two codes for comparison, and code 0 is tried once with VREF at VSS.

The run at slow (`make trim-low`, extracted column, 178.5 min of CPU with other simulations running beside it) gave:

| Figure | Value |
|---|---|
| Write Vmin of the shifted cell, code 0 and code 7 | 672.2 and 616.7 mV |
| Supply of the trim | 644.4 mV |
| Nominal margin, codes 0 to 7 (mV) | 30.6, 18.1, 21.3, 24.4, 30.6, 36.9, 43.1, 49.4 |
| Sigma at code 0, samples | 14.2 mV about 26.1 mV, 27 samples |
| Samples whose control failed | 3 of 30 |
| Kit sigma of the code-0 margin, far cell's devices only | 9.0 mV |
| Largest sensitivities (mV a sigma) | access_qb vth -8.0, access_q vth -3.4, pull_up_qb vth +2.0 |
| Model's first pass, pick | 6, 7 |
| Code 0, shifted cell | fails |
| Code 5: model, shifted cell, static-trip cell | -5.7, +9.4 (2.5 standard errors), +10.9 mV |
| Code 6: model, shifted cell, static-trip cell | +0.6, +17.2 (2.8 standard errors), +18.8 mV |

The trim decides at this supply, since code 0 fails for the shifted cell and the model's first pass is code 6. The transistors do not agree with the model within the stated tolerance, however. The shifted cell writes at code 5, one code below the first pass, and its margins lie 15 to 17 mV above the model's at both codes (rows low_agreement_first, low_agreement_below and low_below_fails unmet; low_first_pass and low_first_writes met). The model is the cautious side.

Three attempts are recorded, and the rows stand in signoff/pending with the figures of the last.

1. The cell shifted along the static trip's sensitivities at 1.08 V (the vmin bench's cell): code 5 at 10.9 mV and code 6 at 18.8 mV, 2.8 and 3.1 standard errors from the model.
2. The same static sensitivities taken at 644.4 mV instead (a scratch run of the trip deck at that supply): kit sigma 26.4 mV, code 5 at 9.4 mV and code 6 at 17.2 mV.
3. The sensitivities of the code-0 margin itself at 644.4 mV, as above: kit sigma 9.0 mV, the same margins as attempt 2 to within a bisection step.

The third attempt shows the cause. The far cell's own devices give this margin a sigma of 9.0 mV, while the 30 samples, in which every device of the column draws its own mismatch, give 14.2 mV. The remaining 11.0 mV (in quadrature) comes from devices outside the far cell: the write driver, the mux leg, the other cells on the bit line and the control, whose timing at this supply is close enough to its limit that three samples did not complete an access. A cell shifted by 3 of its own sigma therefore loses about 27 mV, and the model, which takes 3 of the sampled sigma, 42.5 mV. The check would agree only with a model that splits its sigma into the cell's part and the column's, or with a shifted die that carries the column's mismatch too, and both are left open. The nominal margin at this supply also falls from code 0 (30.6 mV) to code 1 (18.1 mV), while at 1.08 V every code writes better than the one below it.

## Write Vmin

At the specified supply the cell writes with no assist, so the assist's worth is shown by the lowest supply at which a weak far cell still writes, at code 0 and at code 7. The vmin bench (benches/vmin.py) runs the circuit of the other write benches, with VREF at VSS as in the array, at slow and -40 C.

### Shifted far cell

The weak cell is the far cell moved to the mean less 3 sigma of its write ability, at the most probable point of the kit's per-device mismatch. We take the figures per device from the kit's mismatch parameter file (threshold, mobility factor, W and L) and scale the first two with the device's drawn area. Then:

- The static write trip of the cell alone (benches/vmin_trip.sp, BLB ramped as in the writetrip_static bench, writing 1) is run with each of the 24 parameters moved by +1 and -1 sigma, and the sensitivity is half the difference.
- The flip level's sigma is the root of the sum of squares of these sensitivities (kit_sigma_mv).
- Each parameter is shifted by -3 times its share of that sigma (its sensitivity over the total) times its own sigma.

The shift is one die, so it is found once at slow, 1.08 V, -40 C and kept at every supply. The bench refuses to run at another corner.

The shifted cell is a test condition of the bench, not of the product. The bench copies the extracted netlist and replaces the six devices on xc_x15_q and xc_x15_qb with bench-side lv devices that call the kit's PSP cards with delvto, factuo and the shifted W and L, because the kit's own subcircuits fix delvto at 0 outside its mismatch sections. With zero shifts the copy must be written at the highest level where the extracted netlist writes and not one bisection step above it, so both flip in the same step, or the bench fails.

Sensitivities and shifts at slow (vmin bench, `signoff sim signoff/sram64x4.toml vmin --corner slow --samples 0`). The side is the storage node that the device drives. Writing 1 pulls QB down through its access device. Parameters that move the trip by less than 0.1 mV a sigma are left out of the table but not out of the sum.

| Device | Parameter | Sigma | Trip per sigma (mV) | Shift |
|---|---|---|---|---|
| access, QB | Vth | 27.9 mV | -23.73 | +76.0 mV |
| access, QB | mobility | 3.58% | +2.82 | -1.16% |
| access, QB | W | 4 nm | -3.94 | +1.80 nm |
| pull-up, QB | Vth | 12.7 mV | +4.49 | -6.54 mV |
| pull-up, QB | mobility | 1.90% | -1.35 | +0.29% |
| pull-up, QB | W | 4 nm | +1.59 | -0.73 nm |
| pull-up, QB | L | 2 nm | +0.50 | -0.11 nm |
| access, Q | Vth | 27.9 mV | -6.83 | +21.9 mV |
| access, Q | mobility | 3.58% | +1.38 | -0.57% |
| access, Q | W | 4 nm | -1.35 | +0.62 nm |
| access, Q | L | 2 nm | -0.44 | +0.10 nm |
| pull-down, Q | Vth | 19.7 mV | +4.61 | -10.4 mV |
| pull-down, Q | mobility | 2.53% | -0.95 | +0.27% |
| pull-down, Q | W | 4 nm | -0.52 | +0.24 nm |
| pull-down, Q | L | 2 nm | -0.43 | +0.10 nm |

A wider access device writes worse here, which fits the inverse narrow-width effect of the lv NMOS at 0.15 um (Bit cell, Read stability and leakage). The static trip falls from 313.5 to 235.2 mV with the shifts, which is 2.99 times the 26.2 mV kit sigma, so the trip is close to linear over the shift.

The kit sigma of the static trip, 26.2 mV, is larger than the 19.8 mV that the trim bench samples for the dynamic flip level at code 0 (30 samples, every device of the column drawing its own mismatch). The vmin bench checks the shift against the dynamic write with the wmargin bench's VREF bisection at 1.08 V and code 0 (8 steps, 3.1 mV). In the sign-off run:

| Far cell | Flip level (mV) |
|---|---|
| extracted, unmodified | 258.8 |
| substituted, zero shifts | written at 258.8, not at 261.9 |
| substituted, shifted | 196.3 |

The drop of 62.5 mV is 3.16 times the sampled sigma and 2.39 times the kit sigma of the static trip. The dynamic write is less sensitive to the cell's devices than the static trip, and at code 0 and 1.08 V the shift along the static sensitivities lands near the sampled 3-sigma level of the dynamic write. At 644.4 mV the same shift costs 24 to 26 mV at codes 5 and 6, about 1.8 sigma of the samples that the low-supply trim takes there (Trim at a low supply).

### Bisection

The supply is bisected from 0.50 to 1.08 V in 9 steps (1.13 mV) at each code. Each step is one write of 1 into the shifted far cell from a single CLK edge, run for 400 ns, because the periphery slows steeply at low supply (the word line falls 261 ns after CLK at 0.55 V). A step passes when the word line and BOOST have both risen past VDD/2 and fallen below it again by the end of the run, and the far cell's Q is above QB by more than VDD/2. A step that fails is a timing failure if the access did not complete, and a cell failure otherwise, and the bench reports the kind of the highest failing step. A bisection that never sees both a pass and a failure fails the bench.

| Figure | Code 0 | Code 7 |
|---|---|---|
| Write Vmin (mV) | 672.2 | 616.7 |
| Highest failing supply (mV) | 671.1 | 615.5 |
| First to fail below Vmin | cell | cell |

These are the figures of the sign-off run. Code 7 lowers the write Vmin of the shifted cell by 55.5 mV (own row vmin_gain_mv, a stretch goal of 100 mV, unmet). With the single 0.6 um clamp and its slower NAND3 the bench gave 703.9 and 676.7 mV, 27.2 mV apart, because the clamp hardly opened at low supply (Design failures, "Clamp stayed closed at low supply"). Both Vmins hold the own rows vmin_code0_mv and vmin_code7_mv (at most 1080 mV, the specification's lowest supply). The cell fails before the timing at both codes, so the periphery is not what sets the write Vmin.

The bench runs 50 static trips, two flip-level bisections and two single writes at 1.08 V, and two supply bisections, about 5.5 minutes of CPU at slow. The margins between the two Vmins are the low-supply trim's.

### Margin against supply

`make vmin-sweep` bisects the flip level (VREF from -0.16 to +0.64 V in 8 steps, 3.1 mV) of the nominal and the shifted far cell at codes 0 and 7, at six supplies from 0.70 to 1.08 V at slow, and writes build/vmin_sweep.csv for the datasheet's plot. Its run at slow on the extracted column, on this revision, gave, in mV:

| VDD (V) | Code 0, nominal | Code 0, shifted | Code 7, nominal | Code 7, shifted |
|---|---|---|---|---|
| 0.700 | 58.8 | 11.9 | 90.0 | 65.0 |
| 0.776 | 99.4 | 46.2 | 143.1 | 118.1 |
| 0.852 | 140.0 | 83.8 | 196.2 | 171.2 |
| 0.928 | 180.6 | 121.2 | 252.5 | 224.4 |
| 1.004 | 218.1 | 158.8 | 305.6 | 280.6 |
| 1.080 | 258.8 | 196.2 | 361.9 | 336.9 |

At 1.08 V the nominal margins are those of the trim bench. Code 7 adds 103.1 mV of margin to the nominal cell at 1.08 V and 31.3 mV at 0.70 V, so the assist fades as the supply falls, and it buys 55.5 mV of write Vmin. With the 0.6 um clamp it added 75 mV and 12.5 mV (Design failures, "The assist bought 27 mV of write Vmin"). The sweep took 25.3 min of CPU (13 min of wall time on two ngspice processes, on a loaded machine).
