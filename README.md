# sram64x4

sram64x4 is a 256-bit (64 words by 4 bits) single-port synchronous SRAM hard macro on IHP SG13G2,
built from the kit's sg13_lv devices on one supply of 1.08 to 1.32 V for -40 to 125 C. It is aimed
at an automotive microcontroller. The 6T cell keeps a narrow access device for read stability, and
a capacitively coupled negative bit-line pulse (NBL) with a 3-bit trim code gives the write
margin back at low supply and cold.

Every block is hand-written SPICE in spice/. The macro is a first cut that writes and reads its
checkerboard at all five corners on the schematic. Nothing is drawn yet, and the real-number
model and the trim controller are not built.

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

The assemblies above the leaf blocks (col, wcol, slice, array, sram64x4) are plain netlists that
carry the estimated wire loads as named capacitors, with the basis of each estimate in the file.
The slice level, one data bit, is added to the plan's assemblies so the write-assist and access
benches can drive one bit with the real control and decoders.

## Results

All figures come from the schematic (no layout is drawn yet) in the sign-off run that `make test`
makes (`signoff run signoff/sram64x4.toml`), with the production trim code 2. Mismatch rows use 30
fixed-seed samples.

| Row | Limit | Figure | Bench | Corners | Status |
|---|---|---|---|---|---|
| function_typical | 128 bits | 128 | pattern | typical | met |
| function_corners | 128 bits | 128 at every corner | pattern | typical, slow, fast, sf_cold, fs_hot | met |
| write_margin | at least 50 mV, mean less 3 sigma | 204.2 mV (mean 240.5, sigma 12.1) | wmargin | slow | met |
| undershoot_top | at least 120 mV at the far cell | 135.4 (slow) to 185.8 mV (fast) | nbl | all five | met |
| undershoot_top_fast | at most 300 mV at the mux end | 200.5 mV (-40 C), 187.2 mV (125 C) | nbl | fast | met |
| undershoot_monotonic | at least 1 mV a code | 7.4 mV (slow) | nbl | all five | met |
| write_disturb | 0 cells | 0 | nbl | all five | met |
| read_snm | at least 70 mV, mean less 3 sigma | 91.2 (fs_hot), 98.1 (fast), 164.2 (typical), 190.0 (sf_cold), 190.6 mV (slow) | rsnm | all five | met |
| read_access | at most 4 ns | 1.51 ns (-40 C), 1.97 ns (125 C) | access | slow | met |
| power | at most 200 uW | 74.7 uW | power | typical | met |
| leakage (stretch) | at most 2 uA | 1.51 uA | leakage | fast | met |
| model_access | at most 15% | not built | model | all five | open |
| trim_code | 0 codes | not built | trim | slow | open |
| controller rows (six) | | not built | ctrl, flow | | open |

Our own rows:

| Row | Limit | Figure | Bench | Corners |
|---|---|---|---|---|
| pattern_disturb | 0 cells | 0 | pattern | all five |
| pattern_q_hold | 0 changes | 0 | pattern | all five |
| pattern_write_read | 1 word | 1 | pattern | all five |
| boost_midpoint | at least 0 mV | 469.1 mV (fs_hot) | nbl | all five |
| sa_offset_sigma | at most 33 mV | 24.6 (slow) to 31.0 mV (fast) | saoffset | all five |
| sa_delay | at most 600 ps | 248.7 (fast) to 526.7 ps (slow) | saoffset | all five |
| sa_hold | 1 | 1 | saoffset | all five |
| read_split | at least 200 mV | 824.3 mV (slow) to 1285.7 mV (fast) | access | all five |
| read_split_slow_hot | at least 200 mV | 1040.4 mV | access | slow, 125 C |
| decode_onehot | 0 lines | 0 | decode | typical, slow |
| decode_addresses | 64 | 64 | decode | typical, slow |

The cell writes with no assist at every corner (+0.31 V static trip at slow, doc/bitcell.md), so
the first code that writes at slow is 0 and the production code is 2, the first pass plus a guard
of two codes. The bank's undershoot at code 2 is 44 mV at the far cell at slow.

### CPU time at typical

One thread a run, user CPU time at typical on the 8-core development machine. The pattern figure
is the CPU time of its ngspice process in the full sign-off run of this revision. The others come
from `make benchmark`, which runs each bench once at typical with `signoff sim` (where a row also
sweeps temperature, that sweep runs too, and the benches with only mismatch rows run two samples).
The pattern bench takes more than the 15 minutes a corner that was planned, and doc/run_time.md
says what dominates.

| Bench | Runs at typical | CPU time | Per run |
|---|---|---|---|
| pattern | 1 | 22.8 min | 22.8 min |
| nbl | 3 (27, -40 and 125 C) | 307 s | about 100 s |
| wmargin | 2 samples | 204 s | about 100 s |
| access | 3 (27, -40 and 125 C) | 130 s | about 43 s |
| power | 1 | 143 s | 143 s |
| decode | 1 | 303 s | 303 s |
| saoffset | 1 | 17 s | 17 s |
| leakage | 1 | 9 s | 9 s |
| rsnm | 2 samples | 2 s | about 1 s |

`.ci/run` on a clean clone took 33 minutes of wall time on 8 cores, and `signoff run` alone used
255 minutes of CPU.

## Timing

Each access is self-timed from the rising edge of CLK. The latches close about 0.4 ns (typical)
to 0.6 ns (slow) after the edge, the word line rises about 0.65 ns after it, and the access and its
precharge are over 4.7 ns (typical) to 5.8 ns (slow) after it (control runs of ctrl alone). The
benches clock at 10 ns and move the inputs 1.0 ns after each rising edge. The first rising edge must
come at least 5 ns after power-up, because the delay chains start with one internal pulse during
which an edge is ignored. Setup, hold, minimum phases and the shortest cycle are not yet
characterized.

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
make test       # unit tests of our measurements, then signoff run on every configuration
```

`make test` is what CI runs (.ci/run installs what it needs first). Longer sweeps are make
targets of their own: `make corners` runs the pattern bench at the other four corners.

## Tools

The project needs the machine's `signoff` command, ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Python 3 with pytest, and make. `signoff run` is the sign-off of this project, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which is the one list of what is not met or not built yet.

## Documents

- doc/bitcell.md: the cell and the write-trip sweep that chose it.
- doc/sense_amplifier.md: the sense amplifier and its offset.
- doc/write_assist.md: the boost bank, the undershoot and the production trim code.
- doc/read_path.md: access time, split at SAE, power and the decode check.
- doc/design_review.rst: the review findings and what covers each.
- doc/design_failures.md: what failed on the way, with cause and fix.
- doc/run_time.md: the CPU time of the pattern bench and what dominates it.
