# Write assist

The write driver pulls the low-going data line to NBL, and NBL rests on the write reference VREF (VSS in the array) through the clamp. During the boost window the clamp opens, if the trim code is nonzero, and the bank's plates fall, so NBL and the selected bit line are pushed below VSS. The bank holds seven units (weights 1, 2 and 4), and every unit stays connected to NBL at every code, so the step per code is VDD·u/(Cp + 7u).

The boost window is the macro's own. BOOST rises one sdelay after ACT, and the word line falls one sdelay later, about 1.4 ns (typical) to 1.8 ns (slow) after BOOST. BOOST falls about 0.9 ns after the word line.

## Benches

Both benches run one write column through ctrl, rowdec, coldec and one slice. Every input comes from a bench source through 200 ohm, and a single CLK edge at 0.5 ns starts a write of 1 to row 15, way 0 (the far cell, X15 of way 0). Writing 1 pulls BLB to NBL, so the far end of the selected bit line is FB4 and its mux end is BLB of the slice. The word, select and control lines carry the load of the three other slices and of the macro's wires as capacitors. Every cell starts at 0, so the 15 unselected cells of the written column hold their high node on BLB, the side that goes negative.

The operating point is solved with the `.ic` states held, rather than with `uic`. With `uic`, the states of nodes with no explicit capacitor were not applied, ctrl started an access at power-up and then ignored the CLK edge. Each run is one mismatch sample and keeps its draw across `alterparam` and `reset`.

- nbl loops the code 0 to 7 in one run. The undershoot of a node is its lowest value from BOOST rising to the word line falling. After the word line falls, the mux is off and the bit line floats until precharge, and the falling word and select lines couple it 30 to 40 mV below VSS at every code. That dip would hide the low codes, so it is left out of the window. end_mv is the far-end undershoot at BOOST falling, at code 7. unselected_flips counts the other cells of the column that end flipped at code 7. The deck fails if the far cell is not written at any code.
- Cp comes from the NBL step as the plates fall at code 7 (from its highest value after BOOST rises to its lowest after the plates fall), with Cp = 7u(VDD/ΔV - 1). The unit u is half the charge that a bench copy of one unit MIM takes from VDD. The cell drains NBL during the 50 ps plate edge, so Cp reads slightly high.
- wmargin raises VREF, which lifts the whole assisted low level (clamp and pull-down alike), and bisects for the highest VREF that still writes the far cell within the macro's own word-line pulse. The range is -0.16 to +0.64 V in 8 steps, so the resolution is 3.1 mV. A write counts when Q is above QB by more than VDD/2 at 8 ns, about 2 ns after precharge returns at slow. The deck fails if the bisection never moves one of its bounds. The code comes from the production trim file.

One run at typical takes about 110 s for nbl (eight transients of 9 ns) and 120 s for wmargin (eight transients of 8 ns), about 11 s of analysis a transient.

## Undershoot

All figures are from the schematic with 1.3 um units and the clamp gate emptied to VSS, nominal devices, `signoff sim` of the nbl bench.

| Corner | top_far_mv | top_near_mv | min_step_mv | unselected_flips | end_mv | cp_ff | mid_min_mv |
|---|---|---|---|---|---|---|---|
| typical | 168.2 | 169.5 | 14.5 | 0 | 34.7 | 37.3 | 526.9 |
| slow | 135.4 | 136.2 | 7.4 | 0 | 32.0 | 39.0 | 488.2 |
| fast | 185.8 | 187.2 | 13.6 | 0 | 31.3 | 39.5 | 580.1 |
| sf_cold | 135.6 | 136.6 | 8.6 | 0 | 32.6 | 40.4 | 483.4 |
| fs_hot | 158.2 | 159.1 | 13.3 | 0 | 27.6 | 39.2 | 469.1 |
| fast, -40 C | 198.5 | 200.5 | 16.2 | 0 | 42.8 | 37.4 | 568.4 |
| fast, 125 C | 185.8 | 187.2 | 13.6 | 0 | 31.3 | 39.5 | 580.1 |

Far-end undershoot by code (far_mv_0 to far_mv_7, mV):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 15.5 | 30.0 | 53.0 | 76.0 | 99.3 | 122.2 | 145.2 | 168.2 |
| slow | 18.1 | 25.5 | 44.2 | 62.8 | 80.2 | 98.7 | 117.0 | 135.4 |
| fast | 19.5 | 33.1 | 59.9 | 86.4 | 112.7 | 138.2 | 162.9 | 185.8 |
| sf_cold | 16.5 | 25.1 | 43.5 | 61.9 | 80.7 | 99.1 | 117.5 | 135.6 |
| fs_hot | 14.7 | 28.0 | 50.0 | 71.9 | 94.2 | 115.8 | 137.3 | 158.2 |

Every undershoot row holds at every point run: undershoot_top (at least 120 mV) by 15 mV at slow and sf_cold, undershoot_top_fast (at most 300 mV) by 99 mV, undershoot_monotonic by 6 mV at slow, and write_disturb with no flip. The smallest step is always the first one (code 0 to 1). The code-0 figure of 15 to 20 mV is the start of the word-line and select falling edges, which reach the bit line just before the end of the window. NBL rises by 1 to 11 mV as the clamp opens, before the plates fall.

The far cell sees 51 to 92 mV less than NBL at the top code (slow, NBL -186 mV against -135 mV at FB4; fast, -278 against -186 mV), because the written cell drains the pulse through the mux while it is still rising.

### Clamp gate

In the first cut, the clamp-gate pull-down returned to NBL, so the gate's charge went into NBL once it floated. The same bench showed NBL rising by 46 to 60 mV before the plates fall, more than the 26 mV of one unit at slow. Codes 1 and 2 then gave no undershoot at the far cell, and min_step_mv was -1.6 to -2.7 mV at every corner but typical. With Cp at 32.5 to 34.5 fF, top_far_mv was 94.7 mV at slow and 95.2 mV at sf_cold. A copy with that pull-down returned to VSS (the units still 1.15 um) gave 121.5 mV at slow and a smallest step of 4.4 mV (sf_cold). The gate is now emptied to VSS while NBL is still clamped and handed to NBL two gates later, and the units are 1.3 um.

## Write margin

The margin at slow with the production code (2), from the wmargin bench with 30 fixed-seed samples on the present schematic, in the full sign-off run:

| Figure | Value (mV) |
|---|---|
| Nominal | 240.0 |
| Mean | 240.5 |
| Sigma | 12.1 |
| Mean less 3 sigma | 204.2 |

The locked minimum is 50 mV. An earlier 30-sample run on the first-cut schematic (clamp gate returning to NBL, 1.15 um units, code 5) gave a mean of 278.8 mV and a sigma of 18.4 mV.

At slow with nominal devices and VREF at VSS, the far cell has flipped about 0.5 ns before BOOST rises, so the assist plays no part in that write. It matters only once VREF is high enough to slow the write past the start of the boost.

## Trim code

Margin by code at slow (wmargin with the code forced, nominal devices, present schematic). The 3-sigma column subtracts 3 times the sigma of the first-cut 30-sample run (18.4 mV, the larger of the two) from each nominal value.

| Code | Nominal (mV) | Nominal less 3 sigma (mV) |
|---|---|---|
| 0 | 236.9 | 181.7 |
| 1 | 227.5 | 172.3 |
| 2 | 240.0 | 184.8 |
| 3 | 252.5 | 197.3 |
| 4 | 261.9 | 206.7 |
| 5 | 274.4 | 219.2 |
| 6 | 283.8 | 228.6 |
| 7 | 293.1 | 237.9 |

The cell writes with no assist at every corner (see Bit cell, Trim code), so code 0 passes, and it does so with a wide margin. Its estimate of 181.7 mV is far above 50 mV less the smallest measured step (7.4 mV of far-end undershoot at slow). Every pair of adjacent codes holds 50 mV, codes 0 and 1 included.

The first passing code is 0, so one guard step gives code 1 and two give code 2. Code 1 has the lowest margin of all codes, 9 mV below code 0. The likely cause is that once the clamp opens, the write current that it sank at code 0 charges the floating NBL, and one unit does not make up for that. With two guard steps, code 2 is the first code at or above code 0's margin, so the production code is 2.
