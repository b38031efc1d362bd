# Bit cell

The cell is a 6T latch of two half cells (`bitcell_half`, an inverter and its access device), so the read-margin bench can open the loop on the product devices. Q is the storage node on the BL side and QB the one on the BLB side, and a stored 1 means Q high. Every device is an lv device of the kit, with the NMOS bulk on VSS and the PMOS bulk on VDD.

| Device | Instance | W/L (um) | Reason |
|---|---|---|---|
| Pull-up | MPU | 0.15/0.20 | At 0.13 um the PMOS is the largest leaker of the cell; 0.20 um cuts it by about half and makes the cell easier to write |
| Pull-down | MPD | 0.30/0.13 | Twice the access width keeps mean less 3 sigma read SNM above 90 mV at fs, hot and at fast |
| Access | MAX | 0.15/0.13 | Minimum length sits at the highest Vth of the reverse short-channel curve, so the access device leaks least, and the cell still writes with no assist at every corner |

Junction areas and perimeters come from W and a 0.34 um source/drain extension. All widths and lengths are on the 5 nm grid and fit a cell of about 3 x 4.5 um under ordinary logic rules.

We chose the cell from a write-trip sweep over nine candidates, then checked read stability with mismatch and standby leakage at fast. With these sizes the cell writes with no assist at every point of the sweep, so the trim at slow finds its first pass at code 0, and the production code (the first pass plus one guard step of one code, see Write assist, Trim code) writes everywhere.

## Benches

- writetrip_static: word line and BLB at VDD through 200 and 300 ohm, Q preset to 1, BL ramped from VDD to -0.5 V in 200 ns through 300 ohm with 33 fF on each bit line. The trip is BL at the cell when Q crosses QB. Positive means the cell writes with no assist, negative means it needs that much undershoot.
- writetrip_dynamic: a word-line pulse of 100 ps edges and 2 ns high (the boost window), BL held at a level through 300 ohm, BLB at VDD. The cell counts as written when Q is below QB 3.3 ns after the word line has fallen. The deck first checks that the cell holds 1 with BL at VDD and flips with BL at -0.5 V, then bisects in 10 steps (1.5 to 1.8 mV resolution) for the highest flipping level.
- Read SNM, leakage, disturb and read current came from scratch decks that are not kept in the project. Read SNM uses series noise sources of opposite sign in the two inverter inputs, ramped until the latch flips, from either stored value, with word line and both bit lines at VDD. On the first-cut cell at typical this read 261 mV against 257 mV from the largest square of the butterfly, so the quick look reads a few mV high.
- Leakage is the sum of the currents from VDD, BL and BLB (all at VDD, word line low), averaged from 50 to 60 ns of a transient.

Every figure below is from the schematic, run with `signoff sim` at the corners of the locked limits, and the two crossings are sf_cold run at 125 C (`--at temp=125`) with 1.08 V and 1.32 V.

## Candidates

| Name | Pull-up | Pull-down | Access |
|---|---|---|---|
| X25 (first cut) | 0.15/0.13 | 0.30/0.13 | 0.15/0.25 |
| X35 | 0.15/0.13 | 0.30/0.13 | 0.15/0.35 |
| X50 | 0.15/0.13 | 0.30/0.13 | 0.15/0.50 |
| X18 | 0.15/0.13 | 0.30/0.13 | 0.15/0.18 |
| X13 | 0.15/0.13 | 0.30/0.13 | 0.15/0.13 |
| X13-PD25 | 0.15/0.13 | 0.25/0.13 | 0.15/0.13 |
| X13-PD20 | 0.15/0.13 | 0.20/0.13 | 0.15/0.13 |
| X13-PU20 (chosen) | 0.15/0.20 | 0.30/0.13 | 0.15/0.13 |
| X13-PU30 | 0.15/0.30 | 0.30/0.13 | 0.15/0.13 |

## Write trip

Static write trip in V (writetrip_static, nominal devices):

| Point | X25 | X35 | X50 | X18 | X13 | X13-PD25 | X13-PD20 | X13-PU20 | X13-PU30 |
|---|---|---|---|---|---|---|---|---|---|
| typical (tt, 1.20 V, 27 C) | +0.351 | +0.286 | +0.177 | +0.383 | +0.396 | +0.407 | +0.416 | +0.459 | +0.493 |
| slow (ss, 1.08 V, -40 C) | +0.284 | +0.262 | +0.213 | +0.288 | +0.288 | +0.297 | +0.304 | +0.313 | +0.333 |
| fast (ff, 1.32 V, 125 C) | +0.377 | +0.240 | +0.037 | +0.469 | +0.517 | +0.535 | +0.552 | +0.626 | +0.683 |
| sf_cold (sf, 1.08 V, -40 C) | +0.240 | +0.205 | +0.137 | +0.253 | +0.258 | +0.265 | +0.271 | +0.312 | +0.340 |
| fs_hot (fs, 1.08 V, 125 C) | +0.403 | +0.338 | +0.229 | +0.434 | +0.431 | +0.442 | +0.451 | +0.481 | +0.512 |
| sf, 1.08 V, 125 C | +0.247 | +0.169 | +0.043 | +0.290 | +0.304 | +0.314 | +0.321 | +0.376 | +0.414 |
| sf, 1.32 V, 125 C | +0.274 | +0.145 | -0.048 | +0.359 | +0.415 | +0.430 | +0.443 | +0.516 | +0.568 |

Dynamic write trip in V (writetrip_dynamic, 2 ns word line, nominal devices):

| Point | X25 | X35 | X50 | X18 | X13 | X13-PD25 | X13-PD20 | X13-PU20 | X13-PU30 |
|---|---|---|---|---|---|---|---|---|---|
| typical | +0.352 | +0.285 | +0.176 | +0.385 | +0.396 | +0.408 | +0.416 | +0.463 | +0.498 |
| slow | +0.287 | +0.265 | +0.216 | +0.292 | +0.292 | +0.301 | +0.307 | +0.318 | +0.339 |
| fast | +0.374 | +0.238 | +0.033 | +0.469 | +0.517 | +0.536 | +0.552 | +0.630 | +0.691 |
| sf_cold | +0.241 | +0.205 | +0.137 | +0.253 | +0.259 | +0.267 | +0.271 | +0.316 | +0.346 |
| fs_hot | +0.407 | +0.341 | +0.233 | +0.438 | +0.435 | +0.446 | +0.455 | +0.486 | +0.518 |
| sf, 1.08 V, 125 C | +0.250 | +0.170 | +0.043 | +0.292 | +0.305 | +0.316 | +0.324 | +0.381 | +0.420 |
| sf, 1.32 V, 125 C | +0.273 | +0.142 | -0.050 | +0.358 | +0.414 | +0.430 | +0.442 | +0.520 | +0.574 |

Notes on the sweep:

- The 2 ns window is long for these cells, so the dynamic trip equals the static one within 5 mV. The static figure reads 1 to 5 mV low because the ramp keeps moving while the latch regenerates. A 50 ps pulse on X50 at fast moved the dynamic trip from +0.033 to -0.161 V, so the deck does see the pulse.
- The hardest point moves with the access length as the reverse short-channel effect predicts. Up to 0.25 um it is sf_cold. From 0.35 um it is sf at 125 C and 1.32 V, and X50 then needs undershoot at that crossing while it writes with no assist at slow.
- X25 at sf_cold reads +0.240 V here, close to the +0.247 V that the design review reports for the same sizes (R13).

For the chosen cell with mismatch (writetrip_static, 30 fixed-seed samples, schematic) the static trip has a sigma of 19 to 21 mV at every point. Mean less 3 sigma is +0.249 V at slow, +0.249 V at sf_cold, +0.397 V at typical, +0.566 V at fast, +0.420 V at fs_hot, +0.316 V at sf 1.08 V 125 C and +0.458 V at sf 1.32 V 125 C.

## Trim code

We convert a trip to a code with the per-code NBL step VDD·u/(Cp + 7u), with Cp = 33 fF and u = 0.985 fF for the small MIM (slow, sf_cold and the sf crossings), 1.08 fF at typical and 1.18 fF for the large MIM (fast, fs_hot). The far cell sees 65 mV less than NBL, so code k writes when -(k·step - 65 mV) is at or below the trip. This charges the full far-cell loss even at code 0, where the clamp never opens, so it is pessimistic for cells with a small positive trip.

| Point | Step (mV) | Code 1 at far cell (mV) | Code 2 at far cell (mV) |
|---|---|---|---|
| typical | 32.0 | +33 | +1 |
| slow | 26.7 | +38 | +12 |
| fast | 37.8 | +27 | -11 |
| sf_cold | 26.7 | +38 | +12 |
| fs_hot | 30.9 | +34 | +3 |
| sf, 1.08 V, 125 C | 26.7 | +38 | +12 |
| sf, 1.32 V, 125 C | 32.6 | +32 | 0 |

Lowest code that writes at each point (from the lower of the static and dynamic trips):

| Candidate | slow (picked) | Worst other point | Slow + 1 writes everywhere | Slow + 2 writes everywhere |
|---|---|---|---|---|
| X25 | 0 | 0 | yes (code 1) | yes (code 2) |
| X35 | 0 | 0 | yes | yes |
| X50 | 0 | 4 at sf, 1.32 V, 125 C (1 at fast and at sf, 1.08 V, 125 C) | no | no |
| X18, X13, X13-PD25, X13-PD20, X13-PU20, X13-PU30 | 0 | 0 | yes | yes |

Every candidate but X50 writes with no assist at every point, with trips of at least +0.142 V against the 65 mV far-cell loss, so the first code at slow is 0 and the production code is 1 with one guard step or 2 with two. Both write everywhere. The production code is 1, the first pass plus one guard step (Write assist, Trim code). For the chosen cell at slow the mean less 3 sigma trip of +0.249 V leaves far more than the 50 mV write margin at code 0, so the trim bench's check also stops at code 0. X50 would need code 4 at sf, 1.32 V, 125 C, which neither guard choice reaches.

## Read stability and leakage

| Candidate | SNM typical (mV) | SNM fs_hot (mV) | Mean - 3 sigma, fs_hot (mV) | Mean - 3 sigma, fast (mV) | Leakage at fast (nA) |
|---|---|---|---|---|---|
| X25 | 261 | 194 | 152 | | 14.8 |
| X35 | 282 | 220 | | | 20.1 |
| X50 | 308 | 249 | | | 23.6 |
| X18 | 245 | 174 | 129 | | 9.9 |
| X13 | 232 | 161 | 109 | 135 | 7.2 |
| X13-PD25 | 222 | 151 | 96 | 117 | 6.9 |
| X13-PD20 | 213 | 143 | 82 | 96 | 6.8 |
| X13-PU20 | 219 | 146 | 94 | 97 | 5.9 |
| X13-PU30 | 209 | 133 | 81 | 72 | 5.2 |

SNM columns are the scratch read-SNM deck, nominal devices. Mean less 3 sigma is over 30 fixed-seed samples of the kit's mismatch models and takes the lower of the two lobes in each sample. Leakage is nominal at fast (ff, 1.32 V, 125 C), a stored 1, both bit lines at VDD. An empty entry was not run.

For the chosen cell, mean less 3 sigma of read SNM at every corner (30 samples, schematic):

| Corner | Mean - 3 sigma (mV) | Sigma (mV) |
|---|---|---|
| typical | 166 | 13.3 |
| slow | 200 | 13.3 |
| fast | 97 | 13.4 |
| sf_cold | 196 | 13.4 |
| fs_hot | 94 | 13.3 |

The leakage of the chosen cell at fast is 5.9 nA: 3.7 nA from VDD through the off pull-down and pull-up, and 2.2 nA from BLB through the off access device. In X13 the 0.13 um PMOS leaked about 2.9 nA (the VDD current less the pull-down), more than any NMOS of the cell. Single-device runs at fast also showed a strong inverse narrow-width effect in the lv NMOS: 0.15/0.13 um leaks about 2.2 nA, 0.20/0.13 um 1.7 nA and 0.30/0.13 um 2.1 nA, so a narrower pull-down saves little.

## Choice

- X50 is out because no guard choice writes it at sf, 1.32 V, 125 C.
- Among the rest, leakage falls with access length down to 0.13 um, where the NMOS Vth is highest. X18, X25 and X35 leak 9.9 to 20 nA a cell, above the 7.8 nA a cell that the leakage goal allows.
- At 0.13 um access, a longer pull-up saves more leakage than a narrower pull-down and also makes the cell easier to write. X13-PU30 leaks least but holds only 72 mV at fast, which 30 samples can't tell from 70 mV (sigma from 30 samples is uncertain by about 13%, and the quick look reads a few mV above the butterfly). We want at least 15 mV above the row from this estimate.
- X13-PU20 leaks 5.9 nA and holds 94 mV at fs_hot and 97 mV at fast, so we chose it.

Other quick looks on the chosen cell, scratch decks, nominal devices, schematic:

- Disturb: with the word line low and Q at 1, a BL ramped below VSS flipped the cell at -0.491 V at fs_hot and -0.574 V at fast, and not at all down to -0.6 V at typical, slow and sf_cold. The top code undershoots at most about 265 mV.
- Read current at slow, 1.08 V, with BL at VDD: 29.8 uA at -40 C and 28.2 uA at 125 C, against 24.9 and 22.2 uA for the first cut. The cold-to-hot drop is 5% against 11%, which eases the sense-enable tracking of the read path.

## Not run

- The sweep holds BL at a level and not at the NBL pulse, so the far-cell loss is the 65 mV allowance above. The project's benches were run on this cell afterwards in the full sign-off run (README, Results): the butterfly rsnm bench gives 91 mV mean less 3 sigma at fs_hot and 98 mV at fast, a little below the quick look, and the leakage bench gives 1.51 uA for the array at fast.
- Access lengths above 0.5 um, and mismatch for most candidates at corners other than fs_hot, were not run.
- There is no layout yet. Every figure is from the schematic.
