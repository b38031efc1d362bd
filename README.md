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
   |   +---+----+------+--> inlatch x12 (open only while LOPEN is high)
   |       |    |      |                                          |
   v       v    v      v                                          v
 +------------+  +--------+  +--------+   +-----------------------------------+
 | ctrl       |  | rowdec |  | coldec |   | array: 4 slices, one per data bit |
 | start FF,  |  | NAND   |  | 2 to 4 |   |   wcol = col + wdrv + boost       |
 | 2 x sdelay |  | predec |  |        |   |   3 x col (16 cells, precharge,   |
 +------------+  +--------+  +--------+   |            mux leg)               |
   PREB WLEN CSEN  WL[15:0]   SEL[3:0]--> |   dlpre, sa (StrongARM + latch)   |
   WE BOOST SAE LOPEN ------------------> +-----------------------------------+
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
with the production trim code 5. In signoff/sram64x4.toml (kind models) the write column is
drawn and extracted (capacitance only) in every bench that holds it: pattern, nbl, wmargin,
wcode, access, power, timing, model and trim, while the rest of the macro is its schematic; signoff prints those rows
as met "on the schematic" because most of the netlist is. signoff/wcol.toml (kind analog) judges
the drawn column alone. Mismatch rows use 30 fixed-seed samples, and the leakage mismatch row 10.

| Row | Limit | Figure | Bench | Corners | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | 128 bits | 128 | pattern | typical | wcol extracted | met |
| function_corners | 128 bits | 128 at every corner | pattern | all five | wcol extracted | met |
| write_margin | at least 50 mV, mean less 3 sigma | 243.2 mV (mean 281.3, sigma 12.5) | wmargin | slow | wcol extracted | met |
| undershoot_top | at least 120 mV at the far cell | 138.9 (sf_cold) to 169.0 mV (fast) | nbl | all five | wcol extracted | met |
| undershoot_top_fast | at most 300 mV at the mux end | 189.3 mV (-40 C), 169.0 mV (125 C) | nbl | fast | wcol extracted | met |
| undershoot_monotonic | at least 1 mV a code | 4.9 mV (fast) | nbl | all five | wcol extracted | met |
| write_disturb | 0 cells | 0 | nbl | all five | wcol extracted | met |
| read_snm | at least 70 mV, mean less 3 sigma | 91.2 (fs_hot), 98.1 (fast), 164.2 (typical), 190.0 (sf_cold), 190.6 mV (slow) | rsnm | all five | schematic (one cell) | met |
| read_access | at most 4 ns | 1.53 ns (-40 C), 1.98 ns (125 C) | access | slow | wcol extracted | met |
| power | at most 200 uW | 88.5 uW | power | typical | wcol extracted | met |
| leakage (stretch) | at most 2 uA | 1.51 uA nominal; 1.63 to 1.76 uA with every cell's own mismatch | leakage | fast | schematic (array) | met |
| drawn_undershoot_top | at least 120 mV | 140.7 (slow) to 173.0 mV | colnbl | all five | wcol extracted, alone | met |
| model_access | at most 15% | 0.04 to 0.17% | model | all five | model against wcol extracted | met |
| trim_code | 0 codes | 0 (the controller picks code 5 on the model) | trim | slow | model, margins from wcol extracted | met |
| controller_bench | 0 checks failed | 0 | ctrl | no corner | model | met |
| controller_bench_ran | at least 1 check | 80 | ctrl | no corner | model | met |
| controller_reset | 0 unknown outputs | 0 | ctrl (reset test in Icarus) | no corner | RTL | met |
| controller_routed | 0 violations | 0 | flow | slow and fast Liberty | routed | met |
| controller_setup | at least 0 ns | 14.45 ns | flow | slow and fast Liberty, 5% derate | routed | met |
| controller_hold | at least 0 ns | 0.12 ns | flow | slow and fast Liberty, 5% derate | routed | met |

signoff/wcol.toml also requires zero DRC errors with the kit's deck and an LVS match; both pass,
and its run ends SIGNOFF PASS.

Our own rows:

| Row | Limit | Figure | Bench | Corners |
|---|---|---|---|---|
| pattern_disturb | 0 cells | 0 | pattern | all five |
| pattern_q_hold | 0 changes | 0 | pattern | all five |
| pattern_write_read | 1 word | 1 | pattern | all five |
| boost_midpoint | at least 0 mV | 524.8 mV (fs_hot) | nbl | all five |
| sa_offset_sigma | at most 33 mV | 24.6 (slow) to 31.0 mV (fast) | saoffset | all five |
| sa_delay | at most 600 ps | 248.7 (fast) to 526.7 ps (slow) | saoffset | all five |
| sa_hold | 1 | 1 | saoffset | all five |
| read_split | at least 200 mV | 727.2 mV (slow) to 1270.2 mV (fast) | access | all five |
| read_split_slow_hot | at least 200 mV | 999.4 mV | access | slow, 125 C |
| decode_onehot | 0 lines | 0 | decode | typical, slow |
| decode_addresses | 64 | 64 | decode | typical, slow |
| hold_time | at most 0.1 ns | 0.018 (slow), 0.027 ns (fast), falling D | hold | slow, fast |
| timing_setup_cen, _wen, _a, _d | at most 0 ns | -0.015 to -0.020 (slow), -0.025 to -0.030 ns (fast) | timing | slow, fast |
| timing_hold_cen, _wen, _a, _d | at most 0.1 ns | 0.090 (slow), 0.040 ns (fast) | timing | slow, fast |
| timing_min_high, timing_min_low | at most 5 ns | 0.380 and 0.335 (slow), 0.200 and 0.125 ns (fast) | timing | slow, fast |
| timing_min_cycle | at most 10 ns | 5.906 (slow), 4.688 ns (fast) | timing | slow, fast |
| timing_clk_q | at most 5 ns | 2.654 (slow), 1.677 ns (fast) | timing | slow, fast |
| margin_by_code | at least 0 mV | 9.4 mV | trim | slow |
| stressed_first_pass | code 1 or 2 | 2 | trim | slow |
| stressed_agreement | 0 codes | 0 | trim | slow |
| stressed_check_distance | at least 1 bisection step | 2 steps | trim | slow |
| pick_margin | at least 50 mV | 231.6 mV | trim | slow |
| stressed_pick_margin | at least 50 mV | 59.4 mV | trim | slow |
| code_one_case | 4 codes | 3 (code 0 misses at 0.232 V) | wcode | slow, unmet, in signoff/pending |
| code_zero_level | 4 codes | 4 | wcode | slow |
| leakage_mismatch (stretch) | at most 2 uA, each of 10 samples | 1.632 to 1.763 uA | leakage | fast |
| lub_violations, lub_worst | 0 areas, at most 20 um | 0, 15.05 um | lub (rules/lub.py) | geometry |
| wide_space_violations, wide_space_margin | 0 gaps, at least 0 um | 0, 0.16 um | widespace (rules/widespace.py) | geometry |

The leakage figure of the nominal array reads about 12% below arrays whose cells each draw their
own mismatch, so both are given.

### Trim code

The trim bench measures at slow, on the extracted column, the nominal write margin of every code
and the sigma of the far cell's flip level over 30 fixed-seed samples at code 0 (17.4 mV). A
code passes on the model when the cell at mean less 3 sigma flips. The cell writes with no assist
at every corner (+0.31 V static trip at slow, doc/bitcell.md), so the first passing code at slow
is 0. The guard step is the fewest codes that add 50 mV of write margin at slow from every code
where they fit: four codes add 43.8 mV from code 0, five add 53.1 to 56.3 mV, so G is 5, and the
controller picks code 5 on the model, the code in benches/trim_code.inc that every transistor bench
runs. With the write reference raised to 191.0 mV the model's first pass is code
2, the first code that writes on nominal transistors with the reference a further 3
sigma up, and the controller's pick (code 7) keeps 59.4 mV
(doc/write_assist.md, Trim code).

### Crossings

`make crossings` runs the shortest bench of every block at twelve crossings of process, supply,
temperature and MIM corner that the five corners leave out. Every row that those benches feed
was met at every crossing (doc/crossings.md).

### Faults

| Fault | Configuration | Must fail | Caught |
|---|---|---|---|
| tests/faults/latch_enable_from_act.patch: the latch enable taken from ACT instead of the CLK pin | sram64x4 | hold_time (0.64 ns at slow) | yes |
| tests/faults/jog_missing_via.patch: the lower Via2 of each Metal3 step left out of layout/wcol.py | wcol | LVS | yes |
| tests/faults/sae_from_act.patch: SAE gated from ACT instead of ACTD, which moves the model's WLEN to SAE delay | sram64x4 | read_split (about 0 mV) | yes |
| tests/faults/guard_not_added.patch: the controller reports the first pass without the guard step | sram64x4 | controller_bench | yes |

### CPU time at typical

One thread a run, user CPU time at typical on the 8-core development machine, from
`make benchmark`, which runs each bench once at typical with `signoff sim` (where a row also sweeps
temperature, that sweep runs too, and the benches with only mismatch rows run two samples). The
colnbl bench and the rule scripts of signoff/wcol.toml take about 5 s in all. The pattern bench
takes more than the 15 minutes a corner that was planned, and doc/run_time.md says what dominates
and what would shorten it.

| Bench | Runs at typical | CPU time | Per run |
|---|---|---|---|
| pattern | 1 | 21.3 min | 21.3 min |
| wcode | 1 (one bisection and eight single writes, slow) | 102 s | 102 s |
| decode | 1 | 279 s | 279 s |
| nbl | 3 (27, -40 and 125 C) | 184 s | about 61 s |
| power | 1 | 169 s | 169 s |
| wmargin | 2 samples | 132 s | about 66 s |
| access | 3 (27, -40 and 125 C) | 99 s | about 33 s |
| saoffset | 1 | 14 s | 14 s |
| hold | 1 | 13 s | 13 s |
| leakage | 1 | 8 s | 8 s |
| rsnm | 2 samples | 2 s | about 1 s |

The benches of the model, the trim and the controller run where their rows do, so their times
were taken there with `signoff sim`, one bench at a time:

| Bench | Corner | CPU time | Wall time |
|---|---|---|---|
| trim | slow (8 bisections, 30 samples, block runs, two picks in Icarus, one code scan) | 35.1 min | 8.2 min on 4 workers |
| model | each of the five corners (block runs, timing deck, access, leakage, Icarus) | 303 to 340 s in the simulators | about 4.5 min on 2 workers |
| timing | slow, fast | 222 s, 207 s | the same |
| flow | none (slow and fast Liberty) | 86 s | 85 s |
| ctrl | none | 3 s | 3 s |

`.ci/run` on a clean clone of the revision before this one (which changes only these figures), with ../shared beside it and an empty HOME, took 45.0
minutes of wall time on 8 cores and 322 minutes of user CPU, and ended with SIGNOFF OPEN for
sram64x4 (only the row in signoff/pending failing) and SIGNOFF PASS for wcol. This is above the
30 minutes aimed at: the pattern bench's corners set about 25 minutes, and the trim bench
(35 minutes of CPU at slow) and the model bench at five corners (about 5.5 minutes of CPU each)
run beside them.

## Timing

Each access is self-timed from the rising edge of CLK. The input latches close one gate after the
CLK pin, so an input may move 0.1 ns after the edge: the hold time is 0.090 ns at slow and
0.040 ns at fast for a rising input, and 0.018 ns at slow for a falling one (timing and hold
benches, doc/timing.md). The latches open again once CLK is low and the access is
over. At slow in a write the word line rises about 1.1 ns after CLK and falls about 3.8 ns after
it, and precharge returns about 5.5 ns after it (nbl deck, schematic). Precharge is timed by the
access alone, so the clock's duty cycle moves no internal edge. The benches clock at 10 or 20 ns
and move the inputs 0.1 ns after each rising edge; the decode bench drives the decoders without a
clock, with the address moving while the enables are low, as the latches make it. The first rising
edge must come at least 5 ns after power-up, because the delay chains start with one internal
pulse during which an edge is ignored. The timing bench gives setup, hold, the minimum phases,
the shortest cycle (5.906 ns at slow) and CLK to Q (2.654 ns at slow) for the datasheet.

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

`make test` is what CI runs (.ci/run installs what it needs first). Longer sweeps are make
targets of their own: `make corners` runs the pattern bench at the other four corners,
`make crossings` the crossings, `make benchmark` each bench once at typical for its CPU time,
`make png` the layout picture and `make plots` the datasheet's plots from the last sign-off run.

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
- doc/write_assist.md: the boost bank, the undershoot and the production trim code.
- doc/read_path.md: access time, split at SAE, power and the decode check.
- doc/design_review.rst: the review findings and what covers each.
- doc/layout.md: the drawn write column, its extraction and the own rule scripts.
- doc/crossings.md: the crossings run and its figures.
- doc/design_failures.md: what failed on the way, with cause and fix.
- doc/run_time.md: the CPU time of the pattern bench and what dominates it.
