# Crossings

The five sign-off corners pair slow transistors with cold and low supply, and fast ones with hot and high supply. Before the corners were counted as closed, the shortest bench of every block was run once at the crossings that the specification's ranges allow and the corners leave out: slow transistors hot, fast transistors at low supply, the skewed sf and fs transistors at both temperatures and both supplies, and the MIM corners swapped against the transistor corners. sf at 1.08 V, -40 C and fs at 1.08 V, 125 C are the corners sf_cold and fs_hot themselves.

| Bench | Blocks it holds |
|---|---|
| rsnm | bitcell (3 fixed-seed samples) |
| saoffset | sa (3 samples for the offset) |
| hold | ctrl, inlatch |
| access | colcore in the extracted write column, muxleg, dlpre, sa, ctrl, sdelay, rowdec, coldec |
| nbl | the extracted write column (wdrv, boost, colcore) with ctrl, sdelay, rowdec, coldec |

The crossings are corners of crossings/crossings.toml, which includes signoff/sram64x4.toml and adds them. The run:

```
make crossings
```

runs `signoff sim crossings/crossings.toml rsnm saoffset hold access nbl --corner NAME --at temp=T --at vdd=V --samples 3` for each crossing and leaves its logs and spec/values.csv in build/crossings/NAME. It runs outside CI, on the schematic of every block but the write column, which is extracted.

## Results

Every row that these benches feed was met at every crossing. The worst figure of each row, from the run of this revision:

| Crossing | Process | VDD (V) | Temp (C) | MIM | read SNM (mV) | SA offset sigma (mV) | SA delay (ps) | hold (ns) | read (ns) | split (mV) | top_far (mV) | min step (mV) | flips | midpoint (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 125 | typical | 140 | 11.1 | 526 | 0.037 | 1.98 | 999 | 151 | 19.2 | 0 | 534 |
| ss_hot_high | ss | 1.32 | 125 | typical | 175 | 12.6 | 350 | 0.035 | 1.47 | 1280 | 181 | 21.9 | 0 | 655 |
| ff_cold_low | ff | 1.08 | -40 | typical | 129 | 13.4 | 323 | 0.021 | 1.09 | 972 | 148 | 15.6 | 0 | 537 |
| ff_hot_low | ff | 1.08 | 125 | typical | 81 | 16.7 | 338 | 0.036 | 1.47 | 1040 | 133 | 7.6 | 0 | 557 |
| sf_cold_high | sf | 1.32 | -40 | typical | 214 | 13.4 | 256 | 0.022 | 0.94 | 1190 | 182 | 15.7 | 0 | 657 |
| sf_hot_low | sf | 1.08 | 125 | typical | 136 | 14.1 | 416 | 0.043 | 1.69 | 1000 | 141 | 7.1 | 0 | 555 |
| sf_hot_high | sf | 1.32 | 125 | typical | 166 | 16.7 | 291 | 0.037 | 1.31 | 1270 | 171 | 12.4 | 0 | 678 |
| fs_cold_low | fs | 1.08 | -40 | typical | 132 | 11.5 | 419 | 0.019 | 1.30 | 965 | 152 | 19.0 | 0 | 523 |
| fs_cold_high | fs | 1.32 | -40 | typical | 170 | 12.4 | 260 | 0.016 | 0.93 | 1250 | 187 | 24.1 | 0 | 642 |
| fs_hot_high | fs | 1.32 | 125 | typical | 111 | 14.9 | 296 | 0.027 | 1.31 | 1280 | 174 | 16.9 | 0 | 665 |
| ss_mim_wcs | ss | 1.08 | -40 | wcs | 177 | 10.9 | 527 | 0.020 | 1.53 | 727 | 158 | 19.7 | 0 | 520 |
| ff_mim_bcs | ff | 1.32 | 125 | bcs | 101 | 19.9 | 249 | 0.030 | 1.17 | 1270 | 148 | 3.5 | 0 | 700 |

- Read SNM and SA offset sigma come from 3 samples each, so they show that the blocks work there and are no statistic to hold against the rows. The lowest read SNM, 81 mV (mean less 3 sigma of 3 samples), is ff at 1.08 V and 125 C, the weakest read stability of the range.
- The hold bench of that run loaded LOPEN with 27 fF; it now carries 25 fF (ten latches and the wire), which reads 0.002 to 0.003 ns lower at slow and fast.
- The hold column comes from the earlier hold bench (a falling D, a 100 ps CLK edge, the latch making its own LOPENB). The bench now moves D both ways at a 300 ps CLK edge with both enables from ctrl, and was not run again at the crossings.
- The smallest rise of the undershoot from one code to the next is 3.5 mV at ff with the small MIM, 1.32 V and 125 C, above the 1 mV of undershoot_monotonic. It is the step from code 0 to code 1, which the reclamp keeps short at fast.
- top_far stays at 133 mV or more, and the mux-end figure at 187 mV or less (fs, 1.32 V, -40 C), inside the 120 and 300 mV bounds.

No block stopped working or missed a row at a crossing, so no crossing was added to the configuration as a row.
