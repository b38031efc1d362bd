# Timing

Every input of sram64x4 passes an input latch that is open only while LOPEN is high. LOPEN is the NOR of the CLK pin and BUSY, so the latches close one gate after CLK rises and open again once CLK is low and the access is over. The rising edge also sets the start flip-flop in ctrl, and from there the access times itself through the two sdelay chains. CLK falling only re-arms the flip-flop's master and lets the latches open. The timing figures below therefore come from three places: the input latch around the rising edge (setup and hold), the start flip-flop and LOPEN (the minimum phases), and the self-timed access with its precharge (the shortest cycle and CLK to Q).

Inside the latch, the input gate is an NMOS driven by LOPEN and a PMOS driven by LOPENB, which the latch makes from LOPEN with its own inverter. The PMOS therefore closes one inverter delay after the NMOS. A rising input passes through the PMOS, so it is still taken about 70 ps later than a falling one at slow. This sets every hold time in the table.

## Testbench

benches/timing.sp is one deck with two circuits, chosen per run by the parameter `circuit` in an `.if` block:

- The control path: five input latches (CEN, WEN, A5, A2, D), ctrl, rowdec and coldec. Each line carries the load of the write column bench (the table in the read path note) plus the gates of the drawn column that this circuit leaves out: 0.4 fF on each word line, 1.5 and 1.7 fF on SEL and SELB, 3.8 fF on WE, 3.0 fF on BOOST, 7.8 fF on SAE, 4.0 fF on PREB and 2.5 fF of write-driver input on the D latch's output.
- The write column with its read path (benches/wcolumn.inc, the drawn column extracted) with the same five latches.

LOPEN carries 20.5 fF besides the five latches, that is the seven other latches and 8 fF of wire. wcolumn.inc lumps all twelve latches into its 29 fF, so the deck lowers that capacitor with `alter` after every reset. A5 and A2 feed the high and the low predecoder (RA3 and RA0), and the other address bits are static at A4 = A3 = 1 and A1 = A0 = 0, so the address picks row 15, 14, 7 or 6 of way 0. CLK and the moving inputs come through 200 ohm with 100 ps edges, pins carry 2 fF and latch outputs 5 fF. Cells, the sense amplifier's output latch and the start flip-flop are preset with `.ic`, and the operating point settles the rest. Between runs the deck rewrites the PWL sources with `alter`, so a run costs one operating point and one transient.

Two reference accesses on the control path, a write and a read of row 15 with settled inputs, give the delays from CLK at 50% to the word line, WE and SAE at 50%. Two reference reads on the write column give CLK to Q. A later access counts as done only if its word line, WE, SAE or Q crosses 50% no more than 10% later after its edge than in the reference. A measure that fails keeps a value that fails the run.

## Figures

Every figure is a bisection with a fixed count of runs (six, eight for A). The figure is the bound on the passing side, and a search that never saw both a pass and a failure stops the deck with an error.

| Figure | Definition | Circuit | Criterion |
|---|---|---|---|
| `setup_cen_ns`, `hold_cen_ns` | CEN moves 0 to 1 and 1 to 0 around the edge of a write of row 15 | control path | the new level gives the write or no access, the old level the other; no other word line above VDD/2 |
| `setup_wen_ns`, `hold_wen_ns` | WEN moves both ways around an access of row 15 | control path | write: WE in time and BOOST up, no SAE; read: SAE in time, no WE or BOOST; word line 15 in time, no other above VDD/2 |
| `setup_a_ns`, `hold_a_ns` | A5 rises while A2 falls around a read | control path | the new row (14) or the old row (7) rises in time and no other word line rises above VDD/2; taking one bit and missing the other opens row 15 or 6 and fails both |
| `setup_d_ns`, `hold_d_ns` | D moves 1 to 0 over a far cell at 1, and 0 to 1 over a far cell at 0, around a write of row 15 | write column | the far cell ends at the new level (setup) or the old one (hold), row 14 and Q unchanged, no other word line above VDD/2 |
| `min_high_ns` | CLK high phase after the edge of a write of row 15 with D = 1, at a period of 1.5 times the access's busy time; the inputs of a read of row 14 move 0.1 ns after the edge | control path | the write is done in time and its latched A2, WEN and D stay above VDD/2 until its word line, WE and BOOST are down; the read of row 14 is done in time; no stray word line |
| `min_low_ns` | CLK low phase after a high phase that outlasted the access, with the latches closed on that write and the pins at the read of row 14 | control path | the read of row 14 is done in time, with no WE, BOOST or other word line |
| `min_cycle_ns` | period at 50% duty between a write of 1 to the far cell and a read of row 14, which holds 0, in the same column | write column | far cell 1, row 14 still 0, Q from 1 to 0 within 110% of CLK to Q, word lines only 15 then 14 |
| `clk_q_ns` | CLK at 50% to Q at 50%, reading the far cell against fifteen opposite cells, the worse polarity | write column | a failed read stops the deck |

Setup is the latest move before CLK at 50% that still gives the new level, and hold the earliest move after CLK at 50% that still keeps the old one. Both count time from the 50% point of the sources, and the pins lag their sources by about 1 ps. A negative setup means the input may still move after the edge. Every setup below is negative, because the latch stays open until LOPEN has fallen. The write then read of opposite data is taken as the hardest pair for the cycle, because the read must recover a bit line pair that the write left at full swing with one side below VSS.

Phases under 0.1 ns would be runt pulses with the same edges, and the searches allow them down to 0.02 ns, although none of the bounds below needed them. The resolution is 5 ps for CEN, WEN and D, 10 ps for A, 15 ps for the phases and 94 ps for the cycle.

## Results

From `signoff sim` with the timing bench, one corner a run, one thread: the control path as schematic and the write column extracted (capacitance only) with the rest of its read path as schematic.

| Figure | slow (ns) | fast (ns) |
|---|---|---|
| setup CEN | -0.015 | -0.025 |
| hold CEN | 0.090 | 0.040 |
| setup WEN | -0.015 | -0.025 |
| hold WEN | 0.090 | 0.040 |
| setup A | -0.020 | -0.030 |
| hold A | 0.090 | 0.040 |
| setup D | -0.015 | -0.025 |
| hold D | 0.090 | 0.040 |
| minimum high | 0.380 | 0.200 |
| minimum low | 0.335 | 0.125 |
| shortest cycle | 5.906 | 4.688 |
| CLK to Q | 2.654 | 1.677 |

The run took 222 s of CPU at slow and 207 s at fast. About 1 s of every run on the control path and 2.4 s on the write column go to the operating point, where the kit's MOS model needs gmin stepping.

In every class the hold time comes from the rising input and the setup time from the falling one. The hold bench moves only a falling D and reports 0.018 ns at slow, while a rising input is still taken 0.08 ns after CLK at slow (CEN, WEN, A) and D even at 0.085 ns. The benches that move their inputs 0.1 ns after the edge are therefore safe at slow by only 10 to 20 ps.

CLK must stay high until BUSY holds LOPEN low, or LOPEN rises again when CLK falls and the inputs of the next access reach the write in progress. Just below the minimum high phase at fast, word line 15 of the write was still low at its due time while WE was up, which is what a leaked A2 does. The minimum low phase is the time to open the latches, pass the waiting inputs and re-arm the master of the start flip-flop. Just below the shortest cycle at fast, Q stayed at 1 with both cells intact, so the second edge came too early for a read. We expect the end of the access to set this limit, since ctrl ignores an edge while DONE is high, but the runs did not trace which signal was late.

## Not covered

- Only slow and fast were run. The deck was not run at typical, sf_cold or fs_hot, nor with mismatch.
- A is measured on A5 and A2 moving in opposite directions. A4, A3 and the column bits A1 and A0 were not moved, and neither was the pair of directions with A5 falling and A2 rising. Every latch is the same cell, so their timing follows the rising and falling figures above.
- CEN is measured against a write only, so a read that CEN turns on or off was not run.
- The cycle is measured for the write then read pair alone, at 50% duty.
