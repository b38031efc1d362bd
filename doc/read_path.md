# Read path

A read starts at the rising clock edge. The start flip-flop in ctrl sets ACT, which raises WLEN and CSEN. The row decoder drives one of sixteen word lines and the column decoder turns on one mux leg in each slice. The selected cell discharges one bit line, and the mux passes both bit lines to the data lines DL and DLB of its slice. One sdelay after ACT, ACTD raises SAE, and the StrongARM sense amplifier sets its output latch, which drives Q. DONE follows ACTD by another sdelay and ends the access, so the word line stays high for about two sdelay periods and precharge returns once it has fallen. A stored 1 keeps BL high and discharges BLB, so DL ends above DLB and Q reads 1.

Every cell on the selected word line is accessed, so in each read all sixteen columns discharge one bit line each, and the three unselected columns of a slice are isolated from the data lines by their mux legs.

## Testbenches

### access

One write column with its read path (benches/wcolumn.inc): ctrl, rowdec and coldec drive the drawn and extracted write column of data bit 0, whose data lines carry the three other mux legs of the data bit, the data-line precharge and the sense amplifier. CLK, CEN, WEN, the address bits and D come from bench sources through 200 ohm, with 100 ps edges on CLK and A0. A0 passes an input latch and moves 0.1 ns after the first clock edge, so it is taken at the second; the static inputs stand for latch outputs. Q carries 10 fF. The trim pins carry the production code, although no write takes place.

The three other data bits, this bit's three undrawn columns and the macro's wires load the shared lines as capacitors, with one value a wire and its basis in the include: the gate charge of one unit under a 100 ps ramp from 0 to VDD at typical, plus the wire (7 fF on a word line, 8 fF on a control line).

| Line | Load of one unit | Bench capacitor |
|---|---|---|
| word line | 0.39 fF a cell, 15 cells | 12.9 fF |
| SAE | 7.8 fF a sense amplifier, 3 | 31.4 fF |
| PREB | 9.4 fF a data bit, 3, and 1.8 fF a column, 3 | 41.7 fF |
| SEL, SELB | 1.5 fF, 1.7 fF a mux leg, 3 | 12.5 fF, 13.1 fF |
| WE | 3.8 fF a write driver, 3 | 19.4 fF |
| BOOST | 3.0 fF a write column, 3 | 17.0 fF |
| LOPEN, LOPENB | 0.9 fF, 0.4 fF an input latch, 12 | 18.8 fF, 12.8 fF |

The cell read is the far cell (row 15) of way 0. Every other cell of the column holds the opposite value, so the fifteen unselected cells leak against the read. The first clock edge, at 5 ns, reads row 14 and leaves Q at the opposite value. The second, at 25 ns, reads row 15. The bench runs both polarities of the stored data and reports:

- `read_ns`: word line WL15 at 50% to Q at 50%, the longer of the two polarities.
- `split_mv`: DL less DLB at SAE 50%, signed in the direction of the read, the smaller of the two. It equals |DL - DLB| when the read is correct and goes negative for a split the wrong way.
- `sae_ns`: WL15 at 50% to SAE at 50%.
- `read_errors`: reads in which Q did not go from the opposite value to the stored one, or rows 14 and 15 did not hold their values. `read_ns` is withheld unless this is 0.

The first edge waits 5 ns after the start of the run because the sdelay chains start from 0 V under `uic` and produce one ACTD and DONE pulse at power-up, which also fires SAE. While DONE is high, ctrl ignores a clock edge. At fs_hot an edge at 2 ns was lost this way. A bench that presets the sense amplifier's latch with `.ic` loses that preset in the same pulse.

### power

The whole macro with the production code and the extracted write column, clocked at 50 MHz (edges at 5, 25, 45, 65 and 85 ns), with inputs moving 0.1 ns after each rising edge. Every input comes through 200 ohm and every Q pin carries 10 fF. All 256 cells are preset to (row + way + bit) mod 2 by a generated `.ic` block, and the deck keeps the output of the short script that generates it.

| Cycle | Operation | Word | D3..D0 |
|---|---|---|---|
| 0 | write, settling only | 0 | 0101 |
| 1 | write | 46 | 1010 |
| 2 | read | 46 | |
| 3 | write | 17 | 1010 |
| 4 | read | 17 | |

Every write stores the inverse of the preset word, so four cells flip in each, and all six address bits change between cycles 2 and 3. `avg_uw` is the average current from VDD over cycles 1 to 4 (25 to 105 ns) times VDD. It is withheld unless both reads return 1010 (`reads_ok = 2`). Current drawn from the bench's input sources is not counted.

### decode

The row and column decoders over all 64 addresses (Design review, R10). The address bits are square waves through 200 ohm, each at half the rate of the bit below, so address k is applied at k times 4 ns. WLEN and CSEN are one source through two 200 ohm resistors, high from 1.1 to 2.6 ns of every period, with 100 ps edges. Each word line carries sixteen real cells holding 0 and 1 in turn, on bit lines held at VDD through 20 ohm, and the 7 fF wire of the array. Each SEL and SELB pair carries four real mux legs and the 8 fF control wire of the macro.

In the middle of each enable pulse, the deck counts the lines on the wrong side of VDD/2: a word line other than the addressed one above, the addressed one below, an unselected SEL above or SELB below, and the selected SEL below or SELB above. There are 24 lines at each address. It prints:

- `onehot_errors`: the count of wrong lines over all 64 addresses.
- `addresses_ok`: the addresses at which all 24 lines were right.
- `low_worst_v`, `high_worst_v`: the highest sample of a line that should be low and the lowest of a line that should be high.

We checked the count with a copy of the deck that swaps RA1 with RA0 at the row decoder and CA1 with CA0 at the column decoder. Half the rows and half the ways are then wrong, so 48 addresses carry 2, 4 or 6 wrong lines, for 192 in all, and 16 addresses stay right. The run at typical printed exactly 192 and 16.

## Results

Every figure is from `signoff run signoff/sram64x4.toml` with the write column extracted and every other block on its schematic, nominal devices. Slow at 125 C is the slow corner with the row's temperature sweep.

### access

| Corner | Temp (C) | read_ns | split_mv | sae_ns | Read 1 (ns) | Read 0 (ns) |
|---|---|---|---|---|---|---|
| typical | 27 | 1.236 | 1146 | 0.902 | 1.231 | 1.236 |
| slow | -40 | 1.531 | 728 | 0.961 | 1.527 | 1.531 |
| slow | 125 | 1.982 | 1001 | 1.436 | 1.976 | 1.982 |
| fast | 125 | 1.172 | 1273 | 0.938 | 1.164 | 1.172 |
| sf_cold | -40 | 1.286 | 782 | 0.847 | 1.269 | 1.286 |
| fs_hot | 125 | 1.716 | 1053 | 1.293 | 1.716 | 1.716 |

`read_errors` was 0 in every run. The locked access limit of 4 ns at slow holds with 2 ns to spare at 125 C and 2.5 ns at -40 C.

The split is smallest at slow, -40 C, where the cell current is lowest and the sdelay chain is fastest. At 125 C the chain slows by 0.47 ns and the cell current falls less, so the split grows. The split needed at SAE, |mean| + 6 sigma + history of the sense amplifier's offset, is 150 to 197 mV over the five corners (Sense amplifier, Split needed at SAE). The smallest split, 728 mV, is more than three times the largest need. It was 824 mV on the first cut's schematic, before the column was drawn.

### power

| Corner | avg_uw | write_pj | read_pj | reads_ok |
|---|---|---|---|---|
| typical | 87.3 | 2.11 | 1.38 | 2 |

`write_pj` and `read_pj` are the energy from VDD in one 20 ns cycle, averaged over the two writes and the two reads. The average is 44% of the 200 uW limit. It was 74.7 uW at code 2 on the first cut's schematic. The production code is now 1, so the bank's plates swing one unit in every write.

### decode

| Corner | onehot_errors | addresses_ok | low_worst_v | high_worst_v |
|---|---|---|---|---|
| typical | 0 | 64 | 0.000 | 1.200 |
| slow | 0 | 64 | 0.000 | 1.080 |

Every line is at its rail in the middle of the enable pulse.

## Not yet run

- Mismatch on the access bench. It runs with nominal devices only, so the split is compared with the sense amplifier's sigma alone, with no mismatch in the cell, mux or sdelay.
- Reads of the near cell (row 0) and of ways 1 to 3.
- The power bench at corners other than typical, and the decode bench at corners other than typical and slow.
