# sram64x4

sram64x4 is a 256-bit (64 words by 4 bits) single-port synchronous SRAM hard macro on IHP SG13G2,
built from the kit's sg13_lv devices on one supply of 1.08 to 1.32 V for -40 to 125 C. It is aimed
at an automotive microcontroller. The 6T cell keeps a narrow access device for read stability, and
a capacitively coupled negative bit-line pulse (NBL) with a 3-bit trim code gives the write
margin back at low supply and cold.

Every block is hand-written SPICE in spice/. The write column of data bit 0 (its precharge, 16
cells, mux leg, write driver and boost bank) is drawn by a klayout.db script, DRC and LVS clean
with the kit's KLayout decks, and every bench that holds it simulates it extracted. The macro
writes and reads its checkerboard at all five corners that way. A real-number SystemVerilog model
(model/sram64x4_model.sv) takes its parameters from block runs at each corner, and a trim
controller in SystemVerilog (rtl/trimctl.sv), routed through the kit's OpenROAD flow, picks the
production trim code on the model. doc/datasheet.md is the datasheet.

## Block diagram

```
  CLK CEN WEN A[5:0] D[3:0]                                   TRIM[2:0]
   |   |   |    |      |                                          |
   |   +---+----+------+--> inlatch x12 (open while LOPEN is high, LOPENB low)
   |       |    |      |                                          |
   v       v    v      v                                          v
 +------------+  +--------+  +--------+   +-----------------------------------+
 | ctrl       |  | rowdec |  | coldec |   | array: 4 slices, one per data bit |
 | start FF,  |  | NAND   |  | 2 to 4 |   |   wcol = col + wdrv + boost       |
 | 2 x sdelay |  | predec |  |        |   |   3 x col (16 cells, precharge,   |
 +------------+  +--------+  +--------+   |            mux leg)               |
   PREB WLEN CSEN  WL[15:0]   SEL[3:0]--> |   dlpre, sa (StrongARM + latch)   |
   WE BOOST SAE LOPEN LOPENB -----------> +-----------------------------------+
                                                           |
                                                         Q[3:0]
```

The assemblies above the leaf blocks (col, slice, array, sram64x4) are plain netlists that carry
the estimated wire loads as named capacitors, with the basis of each estimate in the file. colcore
is the bare column (precharge, 16 cells, mux leg) that LVS compares, and col wraps it with the
bit-line load of the twelve undrawn columns. wcol (colcore, wdrv and boost) holds no estimated
load, since it is drawn and extracted, and every slice uses the same extracted wcol. The slice
level, one data bit, is added to the plan's assemblies.

## Layout

`make gds` runs layout/wcol.py, which writes build/gds/wcol.gds from one klayout.db module a
block (layout/colcore.py, wdrv.py, boost.py). The GDS is not committed. doc/layout.md describes
the floor plan, and `make png` draws doc/wcol_layout.png. signoff reports an area of 1670.1 um2
for wcol (27.2 by 61.4 um bounding box). The cell is 4.40 by 1.84 um. The area of the whole
macro is not drawn yet; by the plan's estimate it is about 3,500 um2 of array and 2,500 um2 of
periphery, and at the drawn pitch the array alone is 16 columns of 4.40 um by 16 rows of 1.84 um,
about 2,070 um2.

## Results

Every figure below comes from `signoff run` on the two configurations, as `make test` makes it,
with the production trim code 1, unless the row names a make target. In signoff/sram64x4.toml
(kind models) the write column is drawn and extracted (capacitance only) in every bench that
holds it: pattern, nbl, wmargin, wcode, vmin, access, power, timing, model and trim, while the rest
of the macro is its schematic; signoff prints those rows as met "on the schematic" because most of
the netlist is. signoff/wcol.toml (kind analog) judges the drawn column alone. Mismatch rows use
30 fixed-seed samples, and the leakage mismatch row 10.

| Row | Limit | Figure | Bench | Corners | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | 128 bits | 128 | pattern | typical | wcol extracted | met |
| function_corners | 128 bits | 128 at every corner | pattern | all five | wcol extracted | met |
| write_margin | at least 50 mV, mean less 3 sigma | 216.2 mV (mean 277.8, sigma 20.5) | wmargin | slow | wcol extracted | met |
| undershoot_top | at least 120 mV at the far cell | 143.7 (slow) to 195.5 mV (fast) | nbl | all five | wcol extracted | met |
| undershoot_top_fast | at most 300 mV at the mux end | 208.5 mV (-40 C), 195.5 mV (125 C) | nbl | fast | wcol extracted | met |
| undershoot_monotonic | at least 1 mV a code | 18.4 mV (slow) | nbl | all five | wcol extracted | met |
| write_disturb | 0 cells | 0 | nbl | all five | wcol extracted | met |
| read_snm | at least 70 mV, mean less 3 sigma | 91.2 (fs_hot), 98.1 (fast), 164.2 (typical), 190.0 (sf_cold), 190.6 mV (slow) | rsnm | all five | schematic (one cell) | met |
| read_access | at most 4 ns | 1.53 ns (-40 C), 1.98 ns (125 C) | access | slow | wcol extracted | met |
| power | at most 200 uW | 87.3 uW | power | typical | wcol extracted | met |
| leakage (stretch) | at most 2 uA | 1.51 uA nominal; 1.63 to 1.76 uA with every cell's own mismatch | leakage | fast | schematic (array) | met |
| drawn_undershoot_top | at least 120 mV | 142.0 (slow) to 195.3 mV | colnbl | all five | wcol extracted, alone | met |
| model_access | at most 15% | 0.004 to 0.18% | model | all five | model against wcol extracted | met |
| trim_code | 0 codes | 0 (the controller picks code 1 on the model) | trim | slow | model, margins from wcol extracted | met |
| controller_bench | 0 checks failed | 0 | ctrl | no corner | model | met |
| controller_bench_ran | at least 1 check | 80 | ctrl | no corner | model | met |
| controller_reset | 0 unknown outputs | 0 | ctrl (reset test in Icarus) | no corner | RTL | met |
| controller_routed | 0 violations | 0 | flow | slow and fast Liberty | routed | met |
| controller_setup | at least 0 ns | 14.45 ns | flow | slow and fast Liberty, 5% derate | routed | met |
| controller_hold | at least 0 ns | 0.12 ns | flow | slow and fast Liberty, 5% derate | routed | met |

signoff/wcol.toml also requires zero DRC errors with the kit's deck and an LVS match; both pass,
and its run ends SIGNOFF PASS. `signoff run signoff/sram64x4.toml` ends SIGNOFF OPEN: every row
that fails stands in signoff/pending.

Our own rows:

| Row | Limit | Figure | Bench | Corners |
|---|---|---|---|---|
| pattern_disturb | 0 cells | 0 | pattern | all five |
| pattern_q_hold | 0 changes | 0 | pattern | all five |
| pattern_write_read | 1 word | 1 | pattern | all five |
| boost_midpoint | at least 0 mV | 517.0 mV (fs_hot) | nbl | all five |
| nbl_depth_fast, dlb_depth_fast | at most 300 mV | NBL 279.5, DLB 252.8 mV (-40 C); 271.4 and 242.6 mV (125 C) | nbl | fast |
| undershoot_step_evenness | at least 0.5 | 0.88 (fast) | nbl | all five |
| assist_gain_ratio | at least 0.7 | 0.718 (103.1 mV of margin for 143.7 mV of undershoot) | wcode | slow |
| vmin_code0_mv, vmin_code7_mv | at most 1080 mV | 672.2 and 616.7 mV | vmin | slow |
| vmin_gain_mv (stretch) | at least 100 mV | 55.5 mV, unmet | vmin | slow |
| sa_offset_sigma | at most 33 mV | 27.4 (typical), 28.0 (fs_hot), 30.7 mV (fast); slow 24.6 and sf_cold 25.6 by `make saoffset-corners` | saoffset | typical, fast, fs_hot |
| sa_delay | at most 600 ps | 248.7 (fast) to 526.7 ps (slow) | saoffset | all five |
| sa_hold | 1 | 1 | saoffset | all five |
| read_split | at least 200 mV | 728.0 mV (slow) to 1273.0 mV (fast) | access | all five |
| read_split_slow_hot | at least 200 mV | 1001.3 mV | access | slow, 125 C |
| decode_onehot | 0 lines | 0 | decode | typical, slow |
| decode_addresses | 64 | 64 | decode | typical, slow |
| hold_time | at most 0.05 ns, the worse input edge at a 300 ps CLK edge | 0.082 (slow), 0.044 (fast), 0.083 ns (sf_cold); unmet, in signoff/pending | hold | slow, fast, sf_cold |
| hold_input_move | at most 0.1 ns, the same hold | 0.083 ns at the worst | hold | slow, fast, sf_cold |
| timing_setup_cen, _wen, _a, _d | at most 0 ns at a 100 ps CLK edge | -0.005 (slow), 0.000 ns (fast) | timing | slow, fast |
| timing_hold_cen, _wen, _a, _d | at most 0.05 ns at a 300 ps CLK edge | 0.085 (slow), 0.045 to 0.050 ns (fast); unmet at slow, in signoff/pending | timing | slow, fast |
| timing_min_high, timing_min_low | at most 5 ns | 0.500 and 0.275 (slow), 0.245 and 0.110 ns (fast) | timing | slow, fast |
| timing_min_cycle | at most 10 ns | 5.906 (slow), 4.688 ns (fast) | timing | slow, fast |
| timing_clk_q | at most 5 ns | 2.650 (slow), 1.676 ns (fast) | timing | slow, fast |
| margin_by_code | at least 0 mV | 9.4 mV | trim | slow |
| pick_margin | at least 50 mV | 223.1 mV | trim | slow |
| guard_one_code | 0 cases | 0 of 8 | ctrl | no corner |
| code_one_case | 4 codes | 4 | wcode | slow |
| code_zero_level | 4 codes | 4 | wcode | slow |
| leakage_mismatch (stretch) | at most 2 uA, each of 10 samples | 1.632 to 1.763 uA | leakage | fast |
| lub_violations, lub_worst | 0 areas, at most 20 um | 0, 15.05 um | lub (rules/lub.py) | geometry |
| wide_space_violations, wide_space_margin | 0 gaps, at least 0 um | 0, 0.16 um | widespace (rules/widespace.py) | geometry |

Rows of sweeps/sweeps.toml, run by `make trim-low` at slow and not in CI (doc/write_assist.md,
Trim at a low supply):

| Row | Limit | Figure | Status |
|---|---|---|---|
| low_first_pass | code 1 to 7 | 6 at 644.4 mV | met |
| low_first_writes | 1 | 1 | met |
| low_below_fails | 1 | 0: the shifted cell writes at code 5 too | unmet after three attempts, in signoff/pending |
| low_agreement_first | at most 1 standard error | 2.81 | unmet after three attempts, in signoff/pending |
| low_agreement_below | at most 1 standard error | 2.55 | unmet after three attempts, in signoff/pending |

The leakage figure of the nominal array reads about 12% below arrays whose cells each draw their
own mismatch, so both are given. The stretch row vmin_gain_mv is printed and gates nothing; it is
unmet at 55.5 mV against its 100 mV goal.

### Trim code

The trim bench measures at slow, on the extracted column, the nominal write margin of every code
(257.5 mV at code 0 to 360.6 mV at code 7) and the sigma of the far cell's flip level over 30
fixed-seed samples at code 0 (19.8 mV). A code passes on the model when the cell at mean less 3
sigma flips. The cell writes with no assist at every corner (doc/bitcell.md), so the first passing
code at slow is 0. The controller adds one guard step of one code and picks code 1 on the model,
the code in benches/trim_code.inc that every transistor bench runs. Code 1 keeps 223.1 mV at mean
less 3 sigma on the model's figures, and the wmargin bench's own 30 samples at code 1 give 216.2 mV.

`make trim-low` shows the pick deciding: halfway between the write Vmins of a far cell shifted to
mean less 3 sigma (644.4 mV at slow), the controller writing at that supply and reading at 1.08 V
finds its first pass at code 6, and code 0 fails for the shifted cell. On the transistors that cell
writes at code 5 already, 15 to 17 mV above the model's figure at codes 5 and 6, so the model is
cautious by one code there. The far cell's own devices give its margin a sigma of 9.0 mV, while the
model takes the 14.2 mV of samples in which the whole column draws its mismatch (doc/write_assist.md,
Trim at a low supply).

### Write Vmin

The vmin bench shifts the far cell to mean less 3 sigma of its write from the kit's per-device
mismatch figures (kit sigma of the static trip 26.2 mV; the shift costs the dynamic flip level
62.5 mV at 1.08 V, 3.2 times the trim bench's sampled 19.8 mV) and bisects the lowest supply at
which it still writes at slow, -40 C, with VREF at VSS: 672.2 mV at code 0 and 616.7 mV at code 7.
The assist buys 55.5 mV of write Vmin, against a stretch goal of 100 mV. Below both Vmins the cell
fails first, not the timing. `make vmin-sweep` gives the margin against supply for the datasheet's
plot (doc/write_assist.md, Write Vmin).

### Crossings

`make crossings` runs the shortest bench of every block at twelve crossings of process, supply,
temperature and MIM corner that the five corners leave out. On this revision every row that those
benches feed was met at every crossing except our own hold_time, which is unmet at the corners too
(doc/crossings.md).

### Faults

| Fault | Configuration | Must fail | Caught |
|---|---|---|---|
| tests/faults/latch_enable_from_act.patch: both latch enables taken from ACT instead of the CLK pin | sram64x4 | hold_input_move (0.75 ns at slow) | yes |
| tests/faults/jog_missing_via.patch: the lower Via2 of each Metal3 step left out of layout/wcol.py | wcol | LVS | yes |
| tests/faults/sae_from_act.patch: SAE gated from ACT instead of ACTD, which moves the model's WLEN to SAE delay | sram64x4 | read_split (about 0 mV) | yes |
| tests/faults/guard_not_added.patch: the controller reports the first pass without the guard step | sram64x4 | controller_bench | yes |

### CPU time

CI's CPU time is measured in clean-clone runs of `.ci/run` with an empty HOME and ../shared
beside the clone, with every ngspice run's CPU time logged. A later CI machine may have only two
cores, so the runs below were held to two cores by taskset, as such a machine runs them, while
other simulations used the remaining six cores. Both are of earlier code. b0acae0 bisects wmargin
in five steps instead of six and leaves the offset samples at slow and sf_cold to
`make saoffset-corners`, as this revision does. This revision runs the benches at trim code 1
instead of 5 and moves the window of the wmargin bisection, with the same number of runs, and no
two-core run was made of it.

| Bench | 21fa7ba (min) | b0acae0 (min) |
|---|---|---|
| pattern | 74.1 | 78.3 |
| trim | 29.8 | 39.9 |
| model | 20.4 | 25.1 |
| wmargin | 20.4 | 20.4 |
| timing | 9.1 | 11.4 |
| saoffset | 14.7 | 10.5 |
| vmin | 5.2 | 7.1 |
| nbl | 6.7 | 7.0 |
| decode | 3.9 | 5.1 |
| wcode | 3.2 | 4.4 |
| faults (reruns of the planted faults) | 3.4 | 4.4 |
| access | 3.2 | 3.9 |
| power | 2.3 | 2.9 |
| leakage | 1.1 | 1.5 |
| hold | 1.2 | 1.5 |
| rsnm | 0.5 | 0.5 |
| colnbl | 0.1 | 0.2 |
| everything else (Python, Icarus, the flow, KLayout, extraction) | 3.2 | 3.4 |
| total CPU | 202.8 | 227.4 |
| wall time | 102.7 | 114.9 |

Both runs ended SIGNOFF OPEN for sram64x4 (only the rows in signoff/pending fail) and SIGNOFF PASS
for wcol, within CI's 120 minutes. Neither meets the aim of 200 minutes of CPU. The second run
had more simulations running beside it, and every bench took more CPU than in the first, the
pattern 6% more a corner, although its deck had not changed. Runs that share the memory bandwidth
and caches take more CPU than runs alone: on all eight cores a clean-clone run of 21fa7ba took
36.0 min of wall time and 256.5 min of CPU, and the nbl bench's run at typical took 94 s there
against 58 s alone. The pattern's five corners, the 30-sample benches (trim, wmargin, saoffset) and
the model's five block sets take about three quarters of the run. The clean-clone run of this
revision's code (043a5c1, later commits change only documents and comments) on all eight cores,
with `make trim-low` running beside it for its first 9 minutes, took 41.5 min of wall time and
287.8 min of CPU, and ended with the same verdicts.

## Timing

Each access is self-timed from the rising edge of CLK. ctrl drives both latch enables from the CLK
pin, LOPEN through one NOR and LOPENB through an inverter and a NAND, and the latch has no
inverter of its own, so both halves of its input gate close together. At a 100 ps CLK edge every
setup is at most 0 ns and the hold is 0.015 to 0.025 ns. The closing moves with the CLK edge, so
at a 300 ps edge the hold is 0.085 ns at slow, 0.050 ns at fast and 0.085 ns at sf_cold for the
worse input (timing and hold benches, `make timing-table`, doc/timing.md), above the 0.05 ns of
our own hold rows. The latches open again once CLK is low and the access is over. At slow in a
write the word line rises about 1.2 ns after CLK and falls about 3.8 ns after it, and precharge
returns about 5.5 ns after it. Precharge is timed by the access alone, so the clock's duty cycle
moves no internal edge. The benches clock at 10 or 20 ns and move the inputs 0.1 ns after each
rising edge; the decode bench drives the decoders without a clock, with the address moving while
the enables are low, as the latches make it. The first rising edge must come at least 5 ns after
power-up, because the delay chains start with one internal pulse during which an edge is ignored.
The timing bench gives setup, hold, the minimum phases, the shortest cycle (5.906 ns at slow) and
CLK to Q (2.650 ns at slow) for the datasheet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, the rising edge samples the inputs and starts a self-timed access |
| CEN | input | macro enable, active high; low holds every word line and the boost off |
| WEN | input | 1 write, 0 read |
| A[5:0] | input | A[5:2] row, A[1:0] word within the row |
| D[3:0] | input | write data |
| TRIM[2:0] | input | boost code, static; 0 is no assist |
| Q[3:0] | output | read data, held until the next read |
| VDD, VSS | supply | one supply for array and periphery |

## Commands

```
make pattern    # the checkerboard on the whole macro at typical, with its read-back table
make test       # unit tests, the layout, then signoff run on every configuration
```

`make test` is what CI runs (.ci/run installs what it needs first). Every target that simulates
draws the write column first. Longer sweeps are make targets of their own, with their results in
doc/:

| Target | What it runs | Figures in |
|---|---|---|
| `make corners` | the pattern bench at the other four corners | doc/run_time.md |
| `make crossings` | the shortest bench of every block at twelve crossings | doc/crossings.md |
| `make timing-table` | setup and hold against a 100, 200 and 300 ps CLK edge at slow, fast and sf_cold | doc/timing.md |
| `make vmin-sweep` | write margin against VDD at codes 0 and 7, nominal and shifted far cell, slow | doc/write_assist.md |
| `make trim-low` | the trim at a supply between the shifted cell's write Vmins, slow | doc/write_assist.md |
| `make saoffset-corners` | the sense amplifier's offset sigma at slow and sf_cold, which CI leaves out | doc/sense_amplifier.md |
| `make benchmark` | each bench once at typical for its CPU time | this README |
| `make png`, `make plots` | the layout picture, and the datasheet's plots from the last sign-off run and vmin-sweep | doc/ |

## Tools

The project needs the machine's `signoff` command, ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME,
Python 3 with pytest, NumPy and the klayout module, and make. `make plots` also installs
matplotlib in a venv under build/. `signoff run` is the sign-off of this project, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which is the one list of what is not met or not built yet.

## Documents

- doc/datasheet.md: the datasheet.
- doc/timing.md: setup, hold, the minimum phases, the shortest cycle and CLK to Q.
- doc/bitcell.md: the cell and the write-trip sweep that chose it.
- doc/sense_amplifier.md: the sense amplifier and its offset.
- doc/write_assist.md: the boost bank, the undershoot, the gain of the assist, the production trim code, the trim at a low supply and the write Vmin.
- doc/read_path.md: access time, split at SAE, power and the decode check.
- doc/design_review.rst: the review findings and what covers each.
- doc/layout.md: the drawn write column, its extraction and the own rule scripts.
- doc/crossings.md: the crossings run and its figures.
- doc/design_failures.md: what failed on the way, with cause and fix.
- doc/run_time.md: the CPU time of the benches, what dominates it, and the tolerance checks behind the looser settings.
