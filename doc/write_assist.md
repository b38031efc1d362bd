# Write assist

The write driver pulls the low-going data line to NBL, and NBL rests on the write reference VREF (VSS in the array) through the clamp. During the boost window the clamp opens, if the trim code is nonzero, and the bank's plates fall, so NBL and the selected bit line are pushed below VSS. The bank holds seven units (weights 1, 2 and 4), each two 1.5 um MIMs in series, and every unit stays connected to NBL at every code, so the step per code is VDD·u/(Cp + 7u).

The undershoot is a pulse. The clamp opens two gates after BOOST, the plates fall seven gates after it, and the clamp closes again seven inverter stages after BOOST, about 0.3 ns after the plate edge at slow. While NBL floats, a cell that has not flipped yet pushes its pull-up current into it, so a long float cost a low code more margin than its units gave back (doc/design_failures.md, "Code 1 wrote worse than code 0"). Once the clamp has closed again, the write goes on at VREF until the word line falls, as it does at code 0.

The boost window is the macro's own. BOOST rises one sdelay after ACT, and the word line falls one sdelay later, about 1.7 ns after BOOST at slow. WE ends with BOOST, and PREB waits twelve stages more, so the pull-down has let go before precharge starts.

## Benches

Every write-assist bench of sram64x4.toml runs one write column (the drawn and extracted wcol) with the macro's ctrl, rowdec and coldec, the data-line precharge, the sense amplifier and the three other mux legs of its data bit (benches/wcolumn.inc). The word, select and control lines carry the other data bits and the macro's wire as capacitors, one value a wire with its basis in the include. Every input comes from a bench source through 200 ohm, and a single CLK edge at 0.5 ns starts a write of 1 to row 15, way 0, the far cell. Writing 1 pulls BLB to NBL. Every cell starts at 0, so the 15 unselected cells of the written column hold their high node on BLB, the side that goes negative.

The operating point is solved with the `.ic` states held, rather than with `uic`. Each run is one mismatch sample and keeps its draw across `alterparam` and `reset`.

- nbl loops the code 0 to 7 in one run. The undershoot of the bit line is its lowest value from BOOST rising to the word line falling. The extraction is capacitance only, so the bit line is one node and its far cell and mux end read the same. After the word line falls, the mux is off and the bit line floats until precharge, and the falling word and select lines couple it some tens of mV below VSS at every code, so that dip is left out of the window. The code-0 figure is the start of those falling edges. end_mv is the undershoot at BOOST falling, at code 7. unselected_flips counts the other cells of the column that end flipped at code 7. nbl_after_mv is the highest NBL after BOOST falls. The deck fails if the far cell is not written at any code.
- Cp comes from the NBL step as the plates fall at code 7, with Cp = 7u(VDD/ΔV - 1). The unit u is half the charge that a bench copy of one unit MIM takes from VDD. The cell drains NBL during the plate edge, so Cp reads slightly high.
- wmargin raises VREF, which lifts the whole assisted low level (clamp and pull-down alike), and bisects for the highest VREF that still writes the far cell within the macro's own word-line pulse, at the production code. The range is -0.16 to +0.64 V in 8 steps, so the resolution is 3.1 mV. A write counts when Q is above QB by more than VDD/2 at 8 ns. The deck fails if the bisection never moves one of its bounds.
- wcode runs the same bisection at code 0 on nominal devices at slow. It then writes the far cell at codes 0 to 3 with VREF at 0.232 V, the failing case of the first cut, and again with VREF at code 0's own margin on this circuit.
- trim (benches/trim.py with the deck benches/trim_write.sp) runs the same bisection at every code on nominal devices at slow and prints the smallest rise of the margin from one code to the next, then 30 mismatch samples at code 0, and the picks described under Trim code.
- colnbl (signoff/wcol.toml) drives the drawn column alone at the top code, with every control line from a bench source through its driver's output resistance and a 100 ps edge, and the data lines loaded by the devices of the undrawn blocks that touch them.

## Undershoot

With the column extracted, nominal devices, `signoff run signoff/sram64x4.toml` (nbl bench):

| Corner | top_far_mv | min_step_mv | unselected_flips | end_mv | cp_ff | mid_min_mv | nbl_after_mv |
|---|---|---|---|---|---|---|---|
| typical | 166.0 | 20.6 | 0 | 31.2 | 52.1 | 590.5 | 215.2 |
| slow | 139.5 | 15.7 | 0 | 29.7 | 53.5 | 538.9 | 174.4 |
| fast | 169.0 | 4.9 | 0 | 26.7 | 55.7 | 680.2 | 275.2 |
| sf_cold | 138.9 | 14.3 | 0 | 30.6 | 50.8 | 546.6 | 192.6 |
| fs_hot | 157.1 | 18.4 | 0 | 24.0 | 53.6 | 524.8 | 198.2 |
| fast, -40 C | 189.3 | 15.1 | 0 | 35.9 | 51.9 | 651.4 | 263.6 |

Undershoot by code (far_mv_0 to far_mv_7, mV), same run:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 10.7 | 31.3 | 53.7 | 76.6 | 100.0 | 121.4 | 144.2 | 166.0 |
| slow | 10.3 | 32.7 | 52.2 | 70.3 | 86.0 | 103.2 | 121.8 | 139.5 |
| fast | 13.3 | 18.2 | 41.5 | 65.1 | 94.0 | 118.9 | 144.1 | 169.0 |
| sf_cold | 11.8 | 26.2 | 44.9 | 62.6 | 83.4 | 101.5 | 119.0 | 138.9 |
| fs_hot | 10.0 | 28.3 | 50.0 | 71.0 | 94.5 | 115.4 | 136.9 | 157.1 |

Every undershoot row holds: undershoot_top (at least 120 mV) by 19 mV at sf_cold and slow, undershoot_top_fast (at most 300 mV) by 111 mV, undershoot_monotonic by 3.9 mV at fast, where the reclamp keeps code 1 short, and write_disturb with no flip. The drawn column alone (colnbl) gives 140.7 to 173.0 mV.

nbl_after_mv is the bank's plates rising when BOOST falls, against the closed clamp. The pull-down has let go by then, so the bump stays on NBL and does not reach the bit line.

### Bound on Cp

The drawn column puts about 53.5 fF on the pulled-down node at slow, against about 33 fF for the schematic without wiring. Capacitance added to the written bit line in a copy of the nbl deck at slow, code 7, gave 139.5 mV (+0 fF), 129.1 mV (+8 fF), 119.8 mV (+16 fF) and 114.7 mV (+20 fF), so undershoot_top at slow holds while Cp stays under about 69 fF, about 15 fF above the drawn column. The unit was raised from 1.3 to 1.5 um for that margin, after the column's wires had been extracted with 1.4 um units (129.6 mV at slow). The units cost 14 MIMs of 2.25 um2. The bound at fast is far away: 189.3 mV at -40 C against 300 mV.

## Write margin

The margin at slow with the production code (5), from the wmargin bench with 30 fixed-seed samples, column extracted, in the same sign-off run:

| Figure | Value (mV) |
|---|---|
| Mean | 281.3 |
| Sigma | 12.5 |
| Mean less 3 sigma | 243.2 |

The locked minimum is 50 mV. At slow with nominal devices and VREF at VSS, the far cell flips before BOOST rises, so the assist plays no part in that write. It matters only once VREF is high enough to slow the write past the start of the boost, which is what the margin measures.

## Trim code

The trim bench measures, at slow on the extracted column, the nominal write margin of every code by the wmargin bench's bisection, and the sigma of the far cell's flip level over 30 fixed-seed samples at code 0 on the kit's mismatch sections. It writes both into the model's parameter file, runs the controller around the model in Icarus and compares the pick with benches/trim_code.inc. Figures from `signoff sim` of the trim bench at slow:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Margin (mV) | 227.5 | 236.9 | 249.4 | 261.9 | 271.3 | 283.8 | 293.1 | 302.5 |

Every code writes at least as well as the one below it, by 9.4 mV at the least (own row margin_by_code). The first cut had code 1 9.4 mV below code 0.

The sigma at code 0 is 17.4 mV about a mean of 222.7 mV, larger than wmargin's 12.5 mV at code 5, and the model uses it for every code, which is the cautious choice. A code passes on the model when its nominal margin less 3 sigma is above the write reference. At the reference of the array (VSS) code 0 passes with 175.4 mV to spare, because the cell writes with no assist at every corner (doc/bitcell.md).

The guard step is G codes, the fewest that add at least 50 mV of margin at slow from every code where they fit. Four codes add 43.8 mV from code 0, so G is five: from codes 0, 1 and 2 they add 56.3, 56.2 and 53.1 mV. The controller picks 0 + 5 = 5, the code in benches/trim_code.inc that every transistor bench runs (trim_code, 0 codes off), and code 5 holds 231.6 mV at mean less 3 sigma (own row pick_margin). A first pass at 3 or above leaves no room for a full guard step below code 7, and the controller flags that case.

Since code 0 passes with so much to spare, the bench repeats the pick where it decides something: the write reference is raised to 191.0 mV, halfway between the 3-sigma levels of codes 1 and 2 (the wider of the gaps 0 to 1 and 1 to 2). The model's first pass is then code 2 and the controller picks code 7, which holds 59.4 mV at mean less 3 sigma. On nominal transistors with the reference a further 3 sigma up (243.1 mV) codes 0 and 1 do not write and code 2 does, so the model and the transistors agree. That reference lies two bisection steps (6.25 mV) from the nearest code's margin, so the agreement is more than the bisection's resolution (own rows stressed_first_pass, stressed_agreement, stressed_check_distance, stressed_pick_margin).

The failing case of the first cut, VREF at 0.232 V at slow, writes at codes 1, 2 and 3 and not at code 0 on the drawn column, because code 0's own margin there is 227.5 mV (wcode bench). That row (code_one_case) stands unmet in signoff/pending with this figure. At code 0's own margin, 227.5 mV, all four codes write (own row code_zero_level).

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

The kit sigma of the static trip, 26.2 mV, is larger than the 17.4 mV that the trim bench samples for the dynamic flip level at code 0 (30 samples, every device of the column drawing its own mismatch). We checked the shift against the dynamic write with the wmargin bench's VREF bisection at 1.08 V and code 0 (8 steps, 3.1 mV):

| Far cell | Flip level (mV) |
|---|---|
| extracted, unmodified | 227.5 |
| substituted, zero shifts | written at 227.5, not at 230.6 |
| substituted, shifted | 174.4 |

The drop of 53.1 mV is 3.05 times the sampled sigma and 2.03 times the kit sigma of the static trip. The dynamic write is less sensitive to the cell's devices than the static trip, and at code 0 and 1.08 V the shift along the static sensitivities lands at the sampled 3-sigma level of the dynamic write. Elsewhere the same shift costs less: 25.0 mV at code 7 and 1.08 V, and about 31 mV at both codes at 0.70 V (Margin against supply below). The trim bench samples code 0 at 1.08 V alone, so we have no sampled sigma to hold those against.

### Bisection

The supply is bisected from 0.50 to 1.08 V in 9 steps (1.13 mV) at each code. Each step is one write of 1 into the shifted far cell from a single CLK edge, run for 400 ns, because the periphery slows steeply at low supply (the word line falls 261 ns after CLK at 0.55 V). A step passes when the word line and BOOST have both risen past VDD/2 and fallen below it again by the end of the run, and the far cell's Q is above QB by more than VDD/2. A step that fails is a timing failure if the access did not complete, and a cell failure otherwise, and the bench reports the kind of the highest failing step. A bisection that never sees both a pass and a failure fails the bench.

| Figure | Code 0 | Code 7 |
|---|---|---|
| Write Vmin (mV) | 703.9 | 676.7 |
| Highest failing supply (mV) | 702.8 | 675.6 |
| First to fail below Vmin | cell | cell |
| Margin at 690.3 mV (mV) | -6.25 | +6.25 |

The margins at 690.3 mV, between the two Vmins, are VREF bisections from -0.10 to +0.10 V in 6 steps (3.1 mV). Code 7 lowers the write Vmin of the shifted cell by 27.2 mV (own row vmin_gain_mv, a stretch goal of 100 mV, unmet). Both Vmins hold the own rows vmin_code0_mv and vmin_code7_mv (at most 1080 mV, the specification's lowest supply). The cell fails before the timing at both codes, so the periphery is not what sets the write Vmin.

The bench used 394 s of CPU at slow (202 s of wall time on two ngspice processes): 50 static trips, two flip-level bisections and two single writes at 1.08 V, two supply bisections and two margin bisections.

### Margin against supply

`make vmin-sweep` bisects the flip level (VREF from -0.16 to +0.64 V in 8 steps, 3.1 mV) of the nominal and the shifted far cell at codes 0 and 7, at six supplies from 0.70 to 1.08 V at slow, and writes build/vmin_sweep.csv for the datasheet's plot. Its run at slow on the extracted column gave, in mV:

| VDD (V) | Code 0, nominal | Code 0, shifted | Code 7, nominal | Code 7, shifted |
|---|---|---|---|---|
| 0.700 | 27.5 | -3.8 | 40.0 | 8.8 |
| 0.776 | 68.1 | 30.6 | 102.5 | 74.4 |
| 0.852 | 108.8 | 68.1 | 155.6 | 130.6 |
| 0.928 | 149.4 | 102.5 | 205.6 | 177.5 |
| 1.004 | 186.9 | 140.0 | 252.5 | 227.5 |
| 1.080 | 227.5 | 174.4 | 302.5 | 277.5 |

At 1.08 V the nominal margins are those of the trim bench. Code 7 adds 75 mV of margin to the nominal cell at 1.08 V and only 12.5 mV at 0.70 V, so the assist fades as the supply falls, which is why it buys so little Vmin (Design failures, "The assist bought 27 mV of write Vmin"). The sweep took 1464 s of CPU (756 s of wall time on two ngspice processes).
