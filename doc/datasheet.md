# sram64x4 datasheet

sram64x4 is a single-port synchronous SRAM hard macro of 64 words by 4 bits (256 bits) on IHP
SG13G2, built from the kit's sg13_lv devices on one supply. Each access is self-timed from the
rising edge of CLK. The 6T cell has a narrow access device for read stability, and a negative
bit-line pulse from a capacitor bank, set by a 3-bit trim code, restores write margin at low supply
and cold. A trim controller in SystemVerilog picks the code in production, and a real-number
SystemVerilog model stands for the macro in chip-level simulation.

Every figure below names its source: extracted (the drawn write column extracted, capacitance
only, with the rest of the circuit as schematic), schematic, or model. Unless a row says otherwise
the figure comes from `signoff run signoff/sram64x4.toml` as `make test` runs it, and is after trim,
with the production code 1.

## Operating range

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 1.08 | 1.32 | V |
| Junction temperature | -40 | 125 | C |
| Clock frequency (shortest cycle at slow) | | 169 | MHz |

Corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, smallest MIM), fast (ff, 1.32 V,
125 C, largest MIM), sf_cold (sf, 1.08 V, -40 C) and fs_hot (fs, 1.08 V, 125 C). Twelve more
crossings of process, supply, temperature and MIM corner were run with the shortest bench of every
block (doc/crossings.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock; the rising edge samples the inputs and starts a self-timed access |
| CEN | input | macro enable, active high; low holds every word line and the boost off |
| WEN | input | 1 write, 0 read |
| A[5:0] | input | A[5:2] row, A[1:0] word within the row |
| D[3:0] | input | write data |
| TRIM[2:0] | input | boost code, static during an access; 0 is no assist |
| Q[3:0] | output | read data, held until the next read |
| VDD, VSS | supply | one supply for array and periphery |

Bit b of word A sits in column 4b + A[1:0] of row A[5:2].

## Operation

Every input passes a latch that closes as CLK rises, both halves of its input gate together, and
opens again once CLK is low and the access is over. The rising edge starts the access: the word line and the column select
rise, and in a write the driver pulls the low-going bit line down. In a read the sense enable fires
from a delay chain and Q is latched. In a write with a nonzero code the clamp opens and the bank's
plates fall, so the low bit line goes below VSS for a short window. The word line closes, then the
bit lines precharge, all timed from the edge, so the clock's duty cycle moves no internal edge.
Q changes only in a read. The first rising edge must come at least 5 ns after power-up, since the
delay chains start with one internal pulse during which an edge is ignored.

## Timing

Against CLK rising at 50%, from the timing bench (doc/timing.md), the control path as schematic and
the write column extracted. Setup is taken at a 100 ps CLK edge and hold at a 300 ps CLK edge.

| Parameter | Symbol | slow | fast | Unit |
|---|---|---|---|---|
| Setup, CEN | tSC | -0.005 | 0.000 | ns |
| Hold, CEN | tHC | 0.085 | 0.045 | ns |
| Setup, WEN | tSW | -0.005 | 0.000 | ns |
| Hold, WEN | tHW | 0.085 | 0.045 | ns |
| Setup, A | tSA | -0.005 | 0.000 | ns |
| Hold, A | tHA | 0.085 | 0.050 | ns |
| Setup, D | tSD | -0.005 | 0.000 | ns |
| Hold, D | tHD | 0.085 | 0.045 | ns |
| Minimum CLK high | tCH | 0.500 | 0.245 | ns |
| Minimum CLK low | tCL | 0.275 | 0.110 | ns |
| Shortest cycle | tCYC | 5.906 | 4.688 | ns |
| CLK to Q | tCQ | 2.650 | 1.676 | ns |

Setup and hold of the worst input class against the CLK transition, from `make timing-table`
(timing bench, doc/timing.md):

| CLK edge | slow hold / setup | fast hold / setup | sf_cold hold / setup |
|---|---|---|---|
| 100 ps | 0.020 / -0.005 | 0.020 / 0.000 | 0.025 / -0.010 |
| 200 ps | 0.055 / -0.035 | 0.035 / -0.020 | 0.055 / -0.035 |
| 300 ps | 0.085 / -0.060 | 0.050 / -0.035 | 0.085 / -0.065 |

A negative setup means that an input may still move just after the edge. The latch closes later
with a slower CLK edge, which lengthens the hold and shortens the setup alike. A driver that changes
the inputs from flip-flops on the same clock must hold them at least 0.085 ns at a 300 ps CLK edge;
the benches move every input 0.1 ns after the edge. Our own hold rows ask 0.05 ns at a 300 ps edge,
and are unmet at slow and sf_cold. The shortest cycle is that of a write followed by a read of
opposite data in the same column.

## Figures of the specification

| Figure | Limit | Value | Source | Corners |
|---|---|---|---|---|
| Checkerboard and inverse, read back | 128 bits | 128 at every corner | extracted, pattern bench | all five |
| Write margin, mean less 3 sigma, 30 samples | at least 50 mV | 216.2 mV (mean 277.8, sigma 20.5) | extracted, wmargin bench | slow |
| Undershoot at the far cell, top code | at least 120 mV | 143.7 (slow) to 195.5 mV (fast) | extracted, nbl bench | all five |
| Undershoot at the mux end, top code | at most 300 mV | 208.5 mV (-40 C), 195.5 mV (125 C); NBL itself 279.5 mV | extracted, nbl bench | fast |
| Undershoot rise from code to code | at least 1 mV | 18.4 mV at the least (slow) | extracted, nbl bench | all five |
| Unselected cells flipped at the top code | 0 | 0 | extracted, nbl bench | all five |
| Read static noise margin, mean less 3 sigma, 30 samples | at least 70 mV | 91.2 mV (fs_hot) to 190.6 mV (slow) | schematic, one cell | all five |
| Word line at 50% to Q at 50% | at most 4 ns | 1.53 ns (-40 C), 1.98 ns (125 C) | extracted, access bench | slow |
| Average power, write and read alternating at 50 MHz | at most 200 uW | 87.3 uW | extracted, power bench | typical |
| Array standby leakage (stretch) | at most 2 uA | 1.51 uA nominal, 1.63 to 1.76 uA over 10 samples with every cell's own mismatch | schematic, leakage bench | fast |
| Model access time against transistors | at most 15% | at most 0.18% | model and extracted, model bench | all five |
| Controller's pick against the production code | 0 codes | 0 | model, trim bench | slow |
| Drawn write column: far-cell undershoot, top code | at least 120 mV | 142.0 mV (slow) to 195.3 mV | extracted column alone, colnbl bench | all five |

Every transistor figure above is after trim, at code 1. The write column is DRC and LVS clean with the kit's
KLayout decks (signoff/wcol.toml). Before trim the macro runs at code 0, which writes at every
corner as well (doc/bitcell.md). At slow the trim bench's 30 samples at code 0 give a flip level of
254.6 mV mean and 19.8 mV sigma, so 195.2 mV at mean less 3 sigma before trim. No other row was
run at code 0.

## Write assist

At slow, 1.08 V, -40 C the assist adds 103.1 mV of write margin from code 0 to code 7 on the
nominal far cell, 0.72 of the top code's 143.7 mV of far-cell undershoot (wcode bench, extracted).
Its worth at low supply is given by the write Vmin of a far cell shifted to mean less 3 sigma of its
write from the kit's per-device mismatch figures (vmin bench, extracted, slow, -40 C, VREF at VSS):

| Figure | Code 0 | Code 7 | Unit |
|---|---|---|---|
| Write Vmin, shifted far cell | 672.2 | 616.7 | mV |
| First to fail below it | cell | cell | |

The assist buys 55.5 mV of write Vmin, against a stretch goal of 100 mV. These figures lie below
the macro's supply range, which stays 1.08 to 1.32 V. At 0.75 V the read path's split at SAE (about
113 mV in a scratch run of the access deck at slow) is already under six sigma of the sense
amplifier's offset, so reads are not specified there.

![Write margin against supply at slow](plots/write_margin_by_supply.png)

## Power and leakage

The average supply current at typical with a write and a read alternating at 50 MHz gives 87.3 uW
(power bench, extracted write column), 1.75 pJ an access. The array's standby current at fast is
1.51 uA with nominal devices; with every cell drawing its own mismatch it is 1.63 to 1.76 uA over
ten fixed-seed samples, so the nominal figure reads about 12% low. The model gives 256 times one
cell's standby current, which matches the leakage bench within 0.01% at each corner (model bench).

## Area

signoff reports 1670.1 um2 for the drawn write column (27.2 by 61.4 um bounding box): 16 cells of
4.40 by 1.84 um, the precharge and mux leg, the write driver (17.02 by 13.48 um) and the boost bank
(24.01 by 7.55 um). The whole macro is not drawn. Its area is estimated at about 6,200 um2 from
the array at the drawn pitch (16 columns of 4.40 um by 16 rows of 1.84 um, 2,070 um2), four write
drivers and banks at their drawn size (1,640 um2) and the plan's 2,500 um2 for the decoders,
control, latches and sense amplifiers, which are not drawn.

## Trim

The trim code sets how far the low-going bit line is pushed below VSS. A code passes when the cell
at mean less 3 sigma flips, and the production code is the first passing code plus one guard step
of one code.

The trim bench measures, at slow and on the extracted column, the nominal write margin of every
code and the sigma of the flip level over 30 fixed-seed samples at code 0. It writes them into the
model's parameter file and runs the controller around the model in Icarus.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Nominal margin (mV) | 257.5 | 282.5 | 301.3 | 316.9 | 329.4 | 341.9 | 351.3 | 360.6 |

With a sigma of 19.8 mV the first pass is code 0, and the controller picks code 1, the code that
every transistor bench runs. Code 1 keeps 223.1 mV at mean less 3 sigma on these figures, and
216.2 mV in the wmargin bench's own samples at code 1 (Figures of the specification).

At 644.4 mV, halfway between the shifted far cell's write Vmins, code 0 fails and the pick decides.
Writing at that supply and reading at 1.08 V, the controller's first pass on the model is code 6
and its pick code 7, while the shifted cell on the transistors writes from code 5, so the model is
cautious by one code there (`make trim-low`, doc/write_assist.md).

rtl/trimctl.sv has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | system clock, the same as the macro's CLK |
| rst_n | input | asynchronous reset, active low |
| start | input | one-cycle pulse that starts a trim |
| q[3:0] | input | the macro's Q |
| cen, wen, a[5:0], d[3:0], trim[2:0] | output | the macro's pins, each from a flip-flop |
| busy, done | output | trim running; result valid, held until the next start |
| code[2:0] | output | first passing code plus one, saturated at 7 |
| first_pass[2:0] | output | first passing code (7 when none passes) |
| no_guard | output | the first pass is code 7, so no guard step fits |
| no_pass | output | no code passes |

In production, trimctl runs at the system clock with the macro's pins driven from its own
flip-flops. It steps the code from 0 and, at each code, writes and reads back the inverse of the
checkerboard, the checkerboard and the inverse again on all 64 words (0101 in even rows, 1010 in
odd rows). It reports the first passing code plus one, saturated at 7, with a flag when the first
pass is code 7 and one when no code passes. A full trim takes 8 x 384 accesses at most.

## Model

model/sram64x4_model.sv has the macro's pins and a real VDD input. Its parameters come from a file
(`+sram64x4_params=FILE`) that the model bench writes at each corner from block runs. The read time
is the ctrl and sdelay delay from the word-line enable to SAE, less the row decoder's delay to the
word line, plus the sense amplifier's delay to Q. The weakest cell's split at SAE decides between
data and X. A write passes when the measured nominal margin of the code at that VDD, less 3 sigma,
is above the write reference. A setup or hold violation, or a phase or cycle shorter than measured,
makes the affected word X. The setup and hold windows are those of a 100 ps CLK edge, from the
timing deck at a coarser resolution than the timing bench (10 ps). The leakage output is 256 times one cell's standby current. Supplies more
than 10 mV from the characterized point give X.

## Plots

Made by `make plots` (doc/plots.py) from the spec folder of the clean-clone `make test` run whose
figures this datasheet gives, and from `make vmin-sweep` for the margin against supply. The butterfly is the sample with the lowest margin at the corner with
the lowest mean less 3 sigma (fs_hot).

![Undershoot by code](plots/undershoot_by_code.png)

![Write margin by code at slow](plots/write_margin_by_code.png)

![Butterfly at the worst corner](plots/butterfly_worst.png)

![Access time at slow](plots/access_by_temperature.png)

![Drawn write column](wcol_layout.png)
