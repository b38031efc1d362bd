# Timing

Every input of sram64x4 passes an input latch that is open only while LOPEN is high and LOPENB low. ctrl makes both from the CLK pin and the busy state, so the latches close as soon as CLK rises and open again once CLK is low and the access is over. The rising edge also sets the start flip-flop in ctrl, and from there the access times itself through the two sdelay chains. CLK falling only re-arms the flip-flop's master and lets the latches open. The timing figures below therefore come from three places: the input latch around the rising edge (setup and hold), the start flip-flop and LOPEN (the minimum phases), and the self-timed access with its precharge (the shortest cycle and CLK to Q).

## Input latch and its closing

The input gate of the latch is an NMOS driven by LOPEN and a PMOS driven by LOPENB. A falling input passes the NMOS and a rising one the PMOS, so each polarity is taken until its own device closes.

| Signal | Made in ctrl by | Gates from CLK rising | Load |
|---|---|---|---|
| LOPEN | XLO, NOR of CLK and BUSY (wn 1.0 um, wp 2.0 um) | 1 | 12 latches at 0.9 fF and 8 fF of wire, 19 fF |
| LOPENB | XLK, inverter on CLK (0.6 and 0.9 um), then XLB, NAND of its output and IDLE (wn 2.4 um, wp 4.0 um) | 2 | 12 latches at 0.4 fF and 8 fF of wire, 13 fF |

The CLK inputs of XLO and XLK switch at 0.614 V and 0.606 V at typical (VDD/2 is 0.6 V), from a DC sweep. Each of the two drivers carries only its own line. LOPENB still rises one gate later than LOPEN falls, because a gate that follows CLK must invert. The latch makes up for that gate with its own sizes: the PMOS pass device is at the 0.15 um minimum, the NMOS is 0.45 um wide, and XI1 (wn 0.3 um, wp 0.9 um) switches above VDD/2. A rising input therefore needs longer to set the latch than a falling one. The balance moves with the corner, since the two-gate path slows more than the one-gate path: at slow a rising input is still taken 5 to 20 ps later than a falling one, and at fast 5 to 10 ps earlier (timing and hold benches).

A slower CLK edge closes the latch later, measured from CLK at 50%. At slow (1.08 V, -40 C) a single gate with no load already switches 42 ps later at a 300 ps ramp than at a 100 ps ramp, since the NMOS threshold lies close to VDD/2 and the gate draws little current while its input is still low. The closing moves by 55 to 65 ps between 100 and 300 ps edges at slow and sf_cold, and by 30 to 35 ps at fast (the table against the CLK edge below). The setup rows need the latch to still take an input that moves exactly at CLK at a 100 ps edge, so the hold at a 300 ps edge cannot be much below this shift. The design failures note lists the attempts.

## Testbench

benches/timing.sp is one deck with two circuits, chosen per run by the parameter `circuit` in an `.if` block:

- The control path: five input latches (CEN, WEN, A5, A2, D), ctrl, rowdec and coldec. Each line carries the load of the write column bench (the table in the read path note) plus the gates of the drawn column that this circuit leaves out: 0.4 fF on each word line, 1.5 and 1.7 fF on SEL and SELB, 3.8 fF on WE, 3.0 fF on BOOST, 7.8 fF on SAE, 4.0 fF on PREB and 2.5 fF of write-driver input on the D latch's output.
- The write column with its read path (benches/wcolumn.inc, the drawn column extracted) with the same five latches.

Besides the five latches, LOPEN carries 14.3 fF and LOPENB 10.8 fF, that is the seven other latches and 8 fF of wire each. wcolumn.inc lumps all twelve latches into its 18.8 and 12.8 fF, so the deck lowers those capacitors with `alter` after every reset. A5 and A2 feed the high and the low predecoder (RA3 and RA0), and the other address bits are static at A4 = A3 = 1 and A1 = A0 = 0, so the address picks row 15, 14, 7 or 6 of way 0. CLK and the moving inputs come through 200 ohm, pins carry 2 fF and latch outputs 5 fF. The moving inputs have 100 ps edges. The rising CLK edge of a setup search takes `setup_clk_edge` (100 ps) and that of a hold search `hold_clk_edge` (300 ps), both from 0 to VDD; `clk_edge` sets both where it is given. Every other CLK edge is 100 ps. Cells, the sense amplifier's output latch and the start flip-flop are preset with `.ic`, and the operating point settles the rest. Between runs the deck rewrites the PWL sources with `alter`, so a run costs one operating point and one transient.

Two reference accesses on the control path, a write and a read of row 15 with settled inputs, give the delays from CLK at 50% to the word line, WE and SAE at 50%. Two reference reads on the write column give CLK to Q. A later access counts as done only if its word line, WE, SAE or Q crosses 50% no more than 10% later after its edge than in the reference. A measure that fails keeps a value that fails the run.

## Figures

Every figure is a bisection with a fixed count of runs: four for each setup and each hold bound, since the two use different CLK edges, and six for the phases and the cycle. The figure is the bound on the passing side, and a search that never saw both a pass and a failure stops the deck with an error. A setup or hold search starts from a range of 0.08 ns that moves with its CLK edge, from -0.03 to 0.05 ns at 100 ps and 0.03 to 0.11 ns at 300 ps.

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

Phases under 0.1 ns would be runt pulses with the same edges, and the searches allow them down to 0.02 ns, although none of the bounds below needed them. The resolution is 5 ps for setup and hold, 15 ps for the phases and 94 ps for the cycle.

## Results

From `signoff sim signoff/sram64x4.toml timing --corner slow` and `--corner fast`, one thread: the control path as schematic and the write column extracted (capacitance only) with the rest of its read path as schematic. Setup is taken at a 100 ps CLK edge and hold at a 300 ps edge.

| Figure | slow (ns) | fast (ns) |
|---|---|---|
| setup CEN | -0.005 | 0.000 |
| hold CEN | 0.085 | 0.045 |
| setup WEN | -0.005 | 0.000 |
| hold WEN | 0.085 | 0.045 |
| setup A | -0.005 | 0.000 |
| hold A | 0.085 | 0.050 |
| setup D | -0.005 | 0.000 |
| hold D | 0.085 | 0.045 |
| minimum high | 0.500 | 0.245 |
| minimum low | 0.275 | 0.110 |
| shortest cycle | 5.906 | 4.688 |
| CLK to Q | 2.650 | 1.676 |

Every setup row is met, at fast with no margin. The hold rows (at most 0.05 ns) are missed at slow by 35 ps and met at fast. The run took 238 s of CPU at slow and 230 s at fast.

The rising and the falling input part as follows (ns):

| Input | slow setup | slow hold | fast setup | fast hold |
|---|---|---|---|---|
| rising CEN, WEN | -0.010 | 0.085 | 0.000 | 0.040 |
| falling CEN, WEN | -0.005 | 0.065 | -0.010 | 0.045 |
| rising D | -0.015 | 0.085 | 0.000 | 0.040 |
| falling D | -0.005 | 0.065 | -0.010 | 0.045 |

So a rising input sets the hold at slow and the setup at fast, where the two-gate path to LOPENB is relatively the faster one.

The hold bench (benches/hold.sp, ctrl and two latches, 300 ps CLK edge, one thread) gives, with `signoff sim signoff/sram64x4.toml hold --corner C`:

| Corner | falling D (ns) | rising D (ns) | hold_ns | CPU (s) |
|---|---|---|---|---|
| slow | 0.065 | 0.082 | 0.082 | 23 |
| fast | 0.044 | 0.036 | 0.044 | 25 |
| sf_cold | 0.067 | 0.083 | 0.083 | 25 |

The hold row is met at fast and missed at slow and sf_cold.

CLK must stay high until BUSY holds LOPEN low (and IDLE holds LOPENB high), or the latches open again when CLK falls and the inputs of the next access reach the write in progress. The minimum high phase at slow grew from 0.380 to 0.500 ns with the new enables. We expect the extra load of XLB on IDLE to delay BUSY, but the runs did not trace it. Just below the minimum high phase at fast, word line 15 of the write was still low at its due time while WE was up, which is what a leaked A2 does. The minimum low phase is the time to open the latches, pass the waiting inputs and re-arm the master of the start flip-flop. Just below the shortest cycle at fast, Q stayed at 1 with both cells intact, so the second edge came too early for a read. We expect the end of the access to set this limit, since ctrl ignores an edge while DONE is high, but the runs did not trace which signal was late.

## Setup and hold against the CLK edge

`make timing-table` runs the timing bench at slow, fast and sf_cold with `clk_edge` at 100, 200 and 300 ps for both searches, two runs at a time (`signoff sim signoff/sram64x4.toml timing --corner slow,fast,sf_cold --at clk_edge=100p,200p,300p -j 2`), and writes build/timing_table.md with benches/timing_table.py. The table below is its output, in ns, copied by hand. The nine runs took 2,186 s of CPU and 20 minutes.

| Figure | slow 100 ps | slow 200 ps | slow 300 ps | fast 100 ps | fast 200 ps | fast 300 ps | sf_cold 100 ps | sf_cold 200 ps | sf_cold 300 ps |
|---|---|---|---|---|---|---|---|---|---|
| setup CEN | -0.005 | -0.035 | -0.060 | 0.000 | -0.020 | -0.035 | -0.010 | -0.035 | -0.065 |
| hold CEN | 0.020 | 0.055 | 0.085 | 0.015 | 0.035 | 0.045 | 0.025 | 0.055 | 0.085 |
| setup WEN | -0.005 | -0.035 | -0.060 | 0.000 | -0.020 | -0.035 | -0.010 | -0.035 | -0.065 |
| hold WEN | 0.020 | 0.055 | 0.085 | 0.015 | 0.035 | 0.045 | 0.025 | 0.055 | 0.085 |
| setup A | -0.005 | -0.035 | -0.065 | 0.000 | -0.020 | -0.035 | -0.010 | -0.040 | -0.065 |
| hold A | 0.020 | 0.055 | 0.085 | 0.020 | 0.035 | 0.050 | 0.025 | 0.055 | 0.085 |
| setup D | -0.005 | -0.035 | -0.060 | 0.000 | -0.020 | -0.035 | -0.010 | -0.035 | -0.065 |
| hold D | 0.020 | 0.055 | 0.085 | 0.015 | 0.035 | 0.045 | 0.025 | 0.055 | 0.085 |

No search failed. The setup rows are taken at a 100 ps edge alone, and the hold rows at 300 ps. A hold of at most 0.05 ns would be met up to a 200 ps edge at fast and missed there by 5 ps at slow and sf_cold. At a 100 ps edge every hold is 0.015 to 0.025 ns.

## Not covered

- The rows were run at slow and fast, and the table against the CLK edge adds sf_cold. The deck was not run at fs_hot, nor with mismatch, except inside the model bench, which runs it at every corner at a 100 ps CLK edge for holds too and with fewer runs a search (10 ps for setup and hold), for the model's windows alone.
- A is measured on A5 and A2 moving in opposite directions. A4, A3 and the column bits A1 and A0 were not moved, and neither was the pair of directions with A5 falling and A2 rising. Every latch is the same cell, so their timing follows the rising and falling figures above.
- CEN is measured against a write only, so a read that CEN turns on or off was not run.
- The cycle is measured for the write then read pair alone, at 50% duty.
- The phases and the cycle keep 100 ps CLK edges.
- The pattern bench of the whole macro was not run with the new enables.
