# Sense amplifier

Each data bit has one sense amplifier (cell `sa`, schematic in spice/sa.sp). It is a StrongARM latch whose two active-low outputs set and reset a cross-coupled NAND latch, followed by a two-stage buffer that drives the output pin Q. Q is 1 when DL is above DLB, because DL carries the side of the bit line that is high for a stored 1.

| Port | Direction | Function |
|---|---|---|
| SAE | in | sense enable, from the inverter chain, high only in a read |
| DL, DLB | in | data lines, precharged to VDD, one falls slowly in a read |
| Q | out | read data, held until the next read |
| VDD, VSS | supply | |

## Operation

While SAE is low, four PMOS devices hold both StrongARM outputs (SETB, RESETB) and both drains of the input pair at VDD. The NAND latch sees two high inputs and keeps its state, so Q holds through precharge and through any number of writes, whatever DL and DLB do. SAE rises in reads only. The tail turns on, the input pair discharges its two drains at a rate set by DL and DLB, and the cross-coupled pair regenerates, so the output on the side of the higher data line falls to VSS. SETB low sets the latch (Q = 1), RESETB low resets it (Q = 0). When SAE falls the outputs return to VDD and the latch holds.

The data lines sit near VDD during a read, which suits an NMOS input pair. While SAE is low the input devices are barely on, so we estimate that each adds about 1 fF to its data line (not measured).

## Sizes

Every device is an sg13_lv device. Widths and lengths are in um.

| Device | W/L | Reason |
|---|---|---|
| MTAIL | 2/0.13 | a 4 um tail gave no shorter delay at slow and kicks back harder onto the data lines |
| MINL, MINR (input pair) | 2/0.25 | area sets the threshold mismatch, kept small to load the data line little |
| MNL, MNR (latch NMOS) | 1/0.2 | longer than minimum for matching |
| MPL, MPR (latch PMOS) | 1/0.13 | restore the losing output to VDD |
| MRSL, MRSR, MRIL, MRIR (reset) | 0.5/0.13 | recharge the outputs and drains within the SAE low phase |
| NAND PMOS | 0.3/0.13 | narrow, see below |
| NAND NMOS (stack of two) | 0.6/0.13 | SETB and RESETB drive the device at the foot of the stack |
| first buffer stage | 1/0.5 (P/N) | keeps the latch nodes light |
| output stage | 2/1 (P/N) | drives the pin, loaded with 10 fF in the testbench |

The load that the NAND latch puts on SETB and RESETB depends on the stored state, so the threshold of the StrongARM depends on the last value of Q. We report this as the history term, half the difference between the thresholds found from Q low and from Q high. With SETB and RESETB on the gates at the top of the NMOS stacks, the threshold from Q low was 47 mV at typical (nominal run), in favour of the stored state. With SETB and RESETB at the foot of the stacks, whose channel sits at VSS in both states, the history fell to 4.7 mV, now in favour of a change, and narrowing the NAND PMOS from 0.5 to 0.3 um brought it to 2.8 mV for about 30 ps of extra delay at typical.

## Testbench

The saoffset testbench drives DL and DLB through 300 ohm with 12 fF on each line and loads Q with 10 fF. SAE comes from two bench inverters made of kit devices, with a 50 ps edge at their input and 43 ps (typical) to 58 ps (slow) from 10% to 90% at SAE. The lower data line sits dv below VDD, the other at VDD.

- The threshold is found by bisection over dv from -150 to +150 mV in ten steps, after checking that both ends of the range give opposite results. It is found once from Q low and once from Q high (preset with .ic). `offset_mv` is the mean of the two thresholds, signed so that a positive offset needs DL above DLB by that much, and `history_mv` is half their difference.
- A third search, from Q low with DLB raised 20 mV, must move the threshold by 20 mV within 30%, otherwise the bench withholds `offset_mv` and prints an error. This catches a swapped data line or a scale error in the search. The check is loose because the plant also moves the common mode when the offset is negative, which shifts the threshold by up to 4 mV.
- A trial in which neither StrongARM output falls below VDD/2 is an error.
- `delay_ps` is the longer of SAE at 50% to Q at 50% for a rising Q (dv = +100 mV from Q low) and a falling Q (dv = -100 mV from Q high). Both are printed as `delay_rise_ps` and `delay_fall_ps`.
- `q_hold_ok` is 1 when, with SAE held low, Q stays within 10% of the supply while DL and then DLB are pulled to -0.3 V and back, twice each, from either stored state.

## Results

All figures are from the saoffset testbench on the schematic with the kit's models. Offset figures come from 30 fixed-seed mismatch samples (seeds 1 to 30) at each corner. CI runs the samples at typical, fast and fs_hot, where the sigma is largest, and `make saoffset-corners` runs them at slow and sf_cold. Delay is given for the nominal run and as the largest over the 30 samples. Every sample at every corner printed `q_hold_ok = 1` and passed the planted-shift check.

| Corner | Offset mean (mV) | Offset sigma (mV) | History (mV, max) | Delay nominal (ps) | Delay max of samples (ps) |
|---|---|---|---|---|---|
| typical | -2.6 | 27.1 | 2.9 | 324 | 349 |
| slow | -0.5 | 24.6 | 2.1 | 527 | 574 |
| fast | -6.9 | 31.0 | 4.3 | 249 | 275 |
| sf_cold | -1.1 | 25.2 | 2.3 | 411 | 443 |
| fs_hot | -3.5 | 27.9 | 2.3 | 424 | 456 |

At slow and 125 C (nominal, one run) the delay is 526 ps and the history 1.9 mV. In the nominal runs the offset is within one search step (0.3 mV) of zero at every corner. With 30 samples a sigma is known to about 13% (one standard error).

For a rising Q at slow (nominal run), the 527 ps split into 115 ps from SAE to SETB, 200 ps for the NAND latch to flip, 131 ps for the first buffer stage and 79 ps for the output stage, each between 50% points. The NAND waits for SETB to fall well below half the supply, because its PMOS is narrow. A stronger NAND (PMOS 0.6 um, NMOS 0.8 um) saved only 30 ps at slow and raised the history to 3.7 mV, and a 4 um tail saved nothing.

## Split needed at SAE

The weakest cell must give a split of at least |mean| + 6 sigma + history at SAE:

| Corner | 6 sigma (mV) | Split needed (mV) |
|---|---|---|
| typical | 163 | 168 |
| slow | 148 | 150 |
| fast | 186 | 197 |
| sf_cold | 151 | 155 |
| fs_hot | 168 | 173 |

The sense amplifier does not meet the budget of the architecture (Budgets, Read), which assumes a sigma of about 12 mV so that 100 mV covers six sigma. The measured sigma is 25 to 31 mV. A run with mismatch on the input pair, the NAND latch and the buffer only (typical, same seeds) gave 10.6 mV, so about 25 mV comes from the cross-coupled pair and the reset devices. A variant with the latch NMOS at 1.5/0.25 and the latch PMOS at 1/0.25 gave 22.5 mV at typical with a delay of 355 to 385 ps, so the cross-coupled pair alone does not explain it. The next runs should isolate the reset PMOS, which are still partly on while the tail starts to conduct and whose 0.5/0.13 size gives 8.6 mV of threshold sigma each. Until the offset comes down, either the split at SAE must reach about 200 mV or the 100 mV budget covers only about three sigma.

## Not yet run

- The extracted layout. Every figure is from the schematic.
- The SAE edge from the real sdelay chain and the data lines from the real mux, cell and write driver, whose kickback and slower edges will move both offset and delay.
- Mismatch at slow and 125 C (only one nominal run there), and supply crossings other than the five corners.
