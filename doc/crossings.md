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

Every row that these benches feed was met at every crossing, except our own hold_time row (at most 0.05 ns at a 300 ps CLK edge), which stands unmet in signoff/pending and is also over its bound at nine of the twelve crossings. The hold within the benches' 0.1 ns input move (hold_input_move) holds at all of them. The worst figure of each row, from `make crossings` on this revision (84.5 min of CPU):

| Crossing | Process | VDD (V) | Temp (C) | MIM | read SNM (mV) | SA offset sigma (mV) | SA delay (ps) | hold (ns) | read (ns) | split (mV) | top_far (mV) | NBL (mV) | DLB (mV) | min step (mV) | step evenness | flips | midpoint (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 125 | typical | 140 | 11.2 | 526 | 0.065 | 1.98 | 1001 | 153 | 199 | 181 | 20.0 | 0.92 | 0 | 528 |
| ss_hot_high | ss | 1.32 | 125 | typical | 175 | 12.4 | 350 | 0.054 | 1.47 | 1280 | 187 | 247 | 224 | 25.0 | 0.93 | 0 | 642 |
| ff_cold_low | ff | 1.08 | -40 | typical | 129 | 13.9 | 323 | 0.067 | 1.10 | 974 | 158 | 210 | 191 | 20.5 | 0.91 | 0 | 520 |
| ff_hot_low | ff | 1.08 | 125 | typical | 81 | 17.3 | 338 | 0.057 | 1.48 | 1044 | 154 | 209 | 187 | 20.4 | 0.92 | 0 | 525 |
| sf_cold_high | sf | 1.32 | -40 | typical | 214 | 14.3 | 256 | 0.060 | 0.94 | 1193 | 194 | 254 | 232 | 25.6 | 0.92 | 0 | 636 |
| sf_hot_low | sf | 1.08 | 125 | typical | 136 | 13.5 | 416 | 0.069 | 1.69 | 1005 | 157 | 206 | 186 | 20.1 | 0.90 | 0 | 526 |
| sf_hot_high | sf | 1.32 | 125 | typical | 166 | 17.7 | 291 | 0.056 | 1.31 | 1278 | 191 | 253 | 230 | 25.2 | 0.92 | 0 | 640 |
| fs_cold_low | fs | 1.08 | -40 | typical | 132 | 11.6 | 419 | 0.066 | 1.30 | 967 | 151 | 200 | 182 | 20.5 | 0.95 | 0 | 528 |
| fs_cold_high | fs | 1.32 | -40 | typical | 170 | 12.9 | 260 | 0.047 | 0.93 | 1257 | 189 | 253 | 229 | 25.2 | 0.93 | 0 | 638 |
| fs_hot_high | fs | 1.32 | 125 | typical | 111 | 14.3 | 296 | 0.041 | 1.31 | 1279 | 186 | 252 | 225 | 23.7 | 0.90 | 0 | 641 |
| ss_mim_wcs | ss | 1.08 | -40 | wcs | 177 | 10.2 | 527 | 0.082 | 1.53 | 728 | 163 | 209 | 192 | 21.3 | 0.91 | 0 | 524 |
| ff_mim_bcs | ff | 1.32 | 125 | bcs | 101 | 19.4 | 249 | 0.044 | 1.17 | 1273 | 173 | 242 | 216 | 22.8 | 0.92 | 0 | 655 |

- Read SNM and SA offset sigma come from 3 samples each, so they show that the blocks work there and are no statistic to hold against the rows. The lowest read SNM, 81 mV (mean less 3 sigma of 3 samples), is ff at 1.08 V and 125 C, the weakest read stability of the range.
- The hold column is the hold bench's worse input edge at a 300 ps CLK edge, with both latch enables from ctrl. It is longest at sf, 1.08 V, 125 C (0.069 ns) and at ss, 1.08 V, -40 C with the large MIM (0.082 ns, the slow corner's transistors).
- NBL and DLB are the lowest levels at the top code. They stay at 254 mV or less at every crossing, against the 300 mV of our own depth rows at fast, whose worst case is the fast corner at -40 C (279.5 mV).
- top_far stays at 151 mV or more, inside the 120 mV bound, and the smallest rise from one code to the next is 20.0 mV, at least 0.90 of the mean step.
