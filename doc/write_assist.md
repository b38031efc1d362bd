# Write assist

The write driver pulls the low-going data line to NBL, and NBL rests on the write reference VREF (VSS in the array) through the clamp. During the boost window the clamp opens, if the trim code is nonzero, and the bank's plates fall, so NBL and the selected bit line are pushed below VSS. The bank holds seven units (weights 1, 2 and 4), and every unit stays connected to NBL at every code, so the step per code is VDD·u/(Cp + 7u).

The boost window is the macro's own. BOOST rises one sdelay after ACT, and the word line falls one sdelay later, about 1.4 ns (typical) to 1.8 ns (slow) after BOOST. BOOST falls one more sdelay after the word line.

## Benches

Both benches run one write column through ctrl, rowdec, coldec and one slice. Every input comes from a bench source through 200 ohm, and a single CLK edge at 0.5 ns starts a write of 1 to row 15, way 0 (the far cell, X15 of way 0). Writing 1 pulls BLB to NBL, so the far end of the selected bit line is FB4 and its mux end is BLB of the slice. The word, select and control lines carry the load of the three other slices and of the macro's wires as capacitors. Every cell starts at 0, so the 15 unselected cells of the written column hold their high node on BLB, the side that goes negative.

The operating point is solved with the `.ic` states held, rather than with `uic`. With `uic`, the states of nodes with no explicit capacitor were not applied, ctrl started an access at power-up and then ignored the CLK edge. Each run is one mismatch sample and keeps its draw across `alterparam` and `reset`.

- nbl loops the code 0 to 7 in one run. The undershoot of a node is its lowest value from BOOST rising to the word line falling. After the word line falls, the mux is off and the bit line floats until precharge, and the falling word and select lines couple it 30 to 40 mV below VSS at every code. That dip would hide the low codes, so it is left out of the window. end_mv is the far-end undershoot at BOOST falling, at code 7. unselected_flips counts the other cells of the column that end flipped at code 7. The deck fails if the far cell is not written at any code.
- Cp comes from the NBL step as the plates fall at code 7 (from its highest value after BOOST rises to its lowest after the plates fall), with Cp = 7u(VDD/ΔV - 1). The unit u is half the charge that a bench copy of one 1.15 um MIM takes from VDD. The cell drains NBL during the 50 ps plate edge, so Cp reads slightly high.
- wmargin raises VREF, which lifts the whole assisted low level (clamp and pull-down alike), and bisects for the highest VREF that still writes the far cell within the macro's own word-line pulse. The range is -0.16 to +0.64 V in 8 steps, so the resolution is 3.1 mV. A write counts when Q is above QB by more than VDD/2 at 8 ns, about 2 ns after precharge returns at slow. The deck fails if the bisection never moves one of its bounds. The code comes from the production trim file.

CPU time of one run on this machine: nbl about 110 s at typical (eight transients of 9 ns), wmargin about 120 s at slow (eight transients of 8 ns).

## Undershoot

All figures are from the schematic, nominal devices, with `signoff sim` of the nbl bench.

| Corner | top_far_mv | top_near_mv | min_step_mv | unselected_flips | end_mv | cp_ff |
|---|---|---|---|---|---|---|
| typical | 115.9 | 116.9 | 0.5 | 0 | 33.3 | 33.2 |
| slow | 94.7 | 95.2 | -1.6 | 0 | 30.9 | 32.6 |
| fast | 134.0 | 134.9 | -2.7 | 0 | 29.7 | 32.6 |
| sf_cold | 95.2 | 95.8 | -2.5 | 0 | 31.3 | 32.5 |
| fs_hot | 111.9 | 112.5 | -2.6 | 0 | 26.4 | 34.5 |
| fast, -40 C | 139.0 | 140.5 | -2.3 | 0 | 40.4 | 32.8 |
| fast, 125 C | 134.0 | 134.9 | -2.7 | 0 | 29.7 | 32.6 |

Far-end undershoot by code (far_mv_0 to far_mv_7, mV):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 15.5 | 17.8 | 18.4 | 37.0 | 56.5 | 76.4 | 96.2 | 115.9 |
| slow | 17.5 | 15.8 | 16.2 | 30.1 | 46.8 | 62.7 | 78.7 | 94.7 |
| fast | 19.6 | 17.0 | 19.0 | 42.7 | 65.6 | 88.8 | 111.8 | 134.0 |
| sf_cold | 19.0 | 16.5 | 16.6 | 29.5 | 45.4 | 62.2 | 78.8 | 95.2 |
| fs_hot | 14.6 | 12.0 | 17.5 | 36.0 | 55.3 | 74.2 | 93.1 | 111.9 |

Against the locked rows, write_disturb and undershoot_top_fast hold at every point run. undershoot_top holds at fast alone, and undershoot_monotonic fails at every corner but typical, where it holds by only 0.5 mV.

Cp is 32.5 to 34.5 fF, as the bank was sized for (33 fF). The loss lies elsewhere:

- When the clamp opens, its gate is discharged into NBL, because the gate pull-down returns to NBL. NBL is floating by then, so it rises by 46 to 60 mV before the plates fall (52.6 mV at slow). One unit moves NBL by about 26 mV at slow, so codes 1 and 2 give no undershoot at the far cell, and from code 3 on, the first 50 mV of the bank's step is spent.
- The far cell sees 40 mV less than NBL at the top code (slow, NBL -135 mV, FB4 -95 mV), because the written cell drains the pulse through the mux while it is still rising.
- The code-0 figure of 15 to 20 mV is the start of the word-line and select falling edges, which reach the bit line just before the end of the window, and codes 1 and 2 sit on that floor.

## Write margin

The margin at slow with the production code (5), from the wmargin bench with 30 fixed-seed samples, schematic:

| Figure | Value (mV) |
|---|---|
| Nominal | 277.5 |
| Mean | MEAN |
| Sigma | SIGMA |
| Mean less 3 sigma | M3S |

The locked minimum is 50 mV.

At slow with nominal devices the far cell has flipped about 0.5 ns before BOOST rises, so at VREF = 0 the assist plays no part in the write. It matters only once VREF is high enough to slow the write past the start of the boost.

## Trim code

Margin by code at slow (wmargin with the code forced, nominal devices, schematic). The 3-sigma estimate subtracts 3 times the sigma of the production-code samples from each nominal value.

| Code | Nominal (mV) | Nominal less 3 sigma (mV) |
|---|---|---|
| 0 | 255.6 | C0 |
| 1 | 236.9 | C1 |
| 2 | 236.9 | C2 |
| 3 | 240.0 | C3 |
| 4 | 258.8 | C4 |
| 5 | 277.5 | C5 |
| 6 | 293.1 | C6 |
| 7 | 305.6 | C7 |

The cell writes with no assist at every corner (see Bit cell, Trim code), and code 0 passes here with a wide margin. Its estimated mean less 3 sigma is far above 50 mV less the smallest measured step, whichever step is taken (the far-end undershoot steps at slow range from -1.6 to +16.7 mV). Codes 0 and 1 both hold 50 mV, as does every other pair of adjacent codes.

The first passing code is therefore 0, so the production code is 1 with one guard step, or 2 with two. Note that with the circuit as it stands, codes 1 to 3 give 15 to 19 mV less margin than code 0, because the clamp opens and its gate charge lifts NBL while the bank adds little. The guard step gives no real guard until the clamp gate is fixed, and the sweep must then be run again.
