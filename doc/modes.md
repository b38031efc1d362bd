# Modes

## Spare column

One spare column can replace any one of the sixteen columns of the array. It is a 17th bit-line pair on the same word lines, built from the drawn write column (wcol: precharge, 16 cells, one mux leg, write driver and boost bank on the macro's TRIM), so every bench simulates it extracted, as it does slice 0's column. Its own I/O (spareio) holds three idle mux legs, which give its data lines the load of a slice's other three ways, a data-line precharge and a StrongARM sense amplifier of the same cell as the slices'. The match logic (redmatch) sits with the column decoder.

| Pin | Direction | Function |
|---|---|---|
| REDEN | input | 1 enables the repair; static, changed only while CEN is low |
| REDCOL[3:2] | input | data bit of the replaced column; static |
| REDCOL[1:0] | input | way of the replaced column in its group of four; static |

### Match and gated controls

An access is repaired when REDEN is high and the latched column address (CA1, CA0) equals REDCOL[1:0]. The match (HIT) is a level for the whole access, because the input latches hold CA until the access has ended. redmatch gates the macro's CSEN, WE, BOOST and SAE with HIT and sends the results to the spare on tracks of their own (SPSEL and SPSELB, SPWE, SPBOOST, SPSAE). On every access that is not repaired, and always with REDEN low, the spare's leg stays off, its driver and clamp stay idle, its bank does not move and its sense amplifier stays in reset (R49, R54).

The gating adds two gates to each of the spare's controls. The spare's leg therefore opens, and its WE, BOOST and SAE rise, about two gate delays after a slice's.

### Repaired write

The spare's driver takes D[REDCOL[3:2]] through a static 4:1 transmission-gate select on the latched data DI3 to DI0. The replaced column is written too, which is harmless since it is never read while the repair is on.

### Repaired read

The spare's sense amplifier fires only on a repaired read. An inverter on each of its StrongARM outputs gives SET and RESET, high once it has resolved. For each slice a pass gate, on while TAKEB is low, takes them to the slice's steering lines ONE and ZERO, and an NMOS holds the lines of the other slices at VSS. TAKEB is low for the slice named by REDCOL[3:2] while REDEN is high, and it is static. In the slice, ONE and ZERO drive two 1 um NMOS added to the sense amplifier (FORCE1 on SETB, FORCE0 on RESETB), which is how a StrongARM sets the output latch anyway. There is no select on Q (R48). Between reads both StrongARMs sit in reset, with SETB and RESETB high, so every steering line is low and the address can change.

The slice's own StrongARM fires on a repaired read as well, and resolves first. The override flips it to the spare's decision while both SAEs are high, against the 1 um PMOS that holds its high side. That takes 0.7 um at sf, -40 C, so 1 um leaves about 1.5 times the width. When the replaced cell reads the other way from the spare, Q first moves to the slice's value and returns within the access. Q is therefore valid only at CLK to Q of the repaired read, and it holds from one read to the next, through write and idle cycles, because the steering lines move only while the spare's SAE is high.

The spare's path is longer than a slice's: SPSAE comes about 0.25 ns after SAE at slow, then the spare resolves, SET reaches the slice and the override flips its StrongARM. CLK to Q of a repaired read at slow is 3.33 ns against 2.65 ns for a plain read.

The override devices add their drain junction to SETB and RESETB of every sense amplifier, so a plain read is slightly slower than before the spare was added. At slow the sense amplifier's SAE to Q delay went from 526.7 to 534.4 ps and the read access from 1.531 to 1.533 ns at -40 C and from 1.982 to 1.989 ns at 125 C, The offset sigma moved from 24.6 to 24.9 mV, within the search's 2.3 mV step, and the read split from 728.0 to 728.1 mV (saoffset with 30 samples and access, `signoff sim` at slow, before and after). On the latch nodes the same devices had cost 42 ps.

### Blocks

| Block | File | Content |
|---|---|---|
| redmatch | spice/redmatch.sp | compare of CA with REDCOL[1:0], gating of CSEN, WE, BOOST and SAE, decode of REDCOL[3:2] to TAKEB0 to TAKEB3, 4:1 data select |
| spareio | spice/spareio.sp | three idle mux legs, dlpre, sa, two steering inverters and a pass gate and hold NMOS for each slice's ONE and ZERO |
| spare | spice/spare.sp | assembly of wcol and spareio with the data-line wire |
| sa | spice/sa.sp | SETB and RESETB brought out as ports, and the override NMOS on them from FORCE1 and FORCE0 |

array.sp places the spare beside the four slices and carries the steering wires (9 fF each). sram64x4.sp places redmatch and carries the spare's gated tracks (10 fF each).

### Testbenches

- **repair** (benches/repair.sp, written by benches/gen_repair.py): a reduced deck of the twelve input latches, ctrl, rowdec, coldec, redmatch, slice 1 and the spare, with the three absent slices as capacitors on the shared lines. Way 2 of the slice is a bench copy of the array's column whose row-15 cell has its storage node shorted to VDD through 100 ohm, so it is stuck at 1. REDCOL is 0110. Over 16 cycles of 10 ns the deck writes 0 to the stuck cell and reads it with REDEN low, raises REDEN in an idle cycle, then writes and reads rows 0, 4 and 15 of ways 1, 2 and 3. Every read is sampled as the next rising CLK edge starts, after the latches have opened for the next address, and Q is checked through every write and idle cycle. CLK to Q is taken on the repaired read of the stuck cell, where Q falls on the spare's decision alone. The deck runs at reltol 7e-4, as the pattern bench does; at 1e-4 an earlier build of the steering gave the same reads and holds at slow, and the final circuit a CLK to Q 65 ps shorter (3.266 ns).
- **sparenbl** (benches/sparenbl.sp): the write column of data bit 0 with its read path (benches/wcolumn.inc), redmatch and the spare, at code 7. It writes 1 to row 15 three times, with REDEN low, with REDCOL on another way, and on a repaired write, and reports the spare's NBL and DLB below VSS in each, the spare's far-cell undershoot from SPBOOST rising to the reclamp, and whether the spare's far cell was written when it should not be.
- **leakage_spare** (benches/leakage_spare.sp): the leakage bench's own array with a 17th column, 16 rows by 17 columns in standby.

### Results

`signoff sim` of each bench at the corners of its rows, with wcol (slice 0's column and the spare's) extracted and the rest on the schematic.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| repair_off_misses | at least 1 read | 1 | typical, slow |
| repair_reads | at least 7 reads | 7 | typical, slow |
| repair_q_hold | 0 changes | 0 | typical, slow |
| repair_clk_q | at most 5 ns | 3.331 ns (2.342 ns at typical) | slow |
| spare_nbl_off, spare_dlb_off | at most 300 mV | 0.19 and 0 mV at -40 C, 0.16 and 0 mV at 125 C | fast |
| spare_nbl_depth, spare_dlb_depth | at most 300 mV | 277.0 and 250.8 mV at -40 C, 272.4 and 241.8 mV at 125 C | fast |
| spare_idle_flips | 0 cells | 0 | fast |
| spare_undershoot_far | at least 120 mV | 142.8 mV | slow |
| leakage_spare (stretch) | at most 2 uA | 1.609 uA | fast |
| leakage_spare_mismatch (stretch) | at most 2 uA, each of 10 samples | 1.748 to 1.871 uA | fast |

With REDEN low the spare's data line never leaves VDD and its NBL stays within 0.2 mV of VSS, the same with REDEN high on another way. On a repaired write the spare's NBL and DLB come within 3 mV of slice 0's (279.5 and 252.8 mV at fast, -40 C), since its three idle legs give its data lines a slice's load. The pattern bench at typical with the spare in, REDEN low, reads 128 of 128 bits and leaves no cell disturbed, and the power bench gives 93.5 uW at typical against 90.2 uW before the spare (the spare's precharge and the loads on the shared lines).

CPU time of one `signoff sim` on one thread, user time from /usr/bin/time:

| Bench | Corner | CPU |
|---|---|---|
| repair | typical | 110 s |
| repair | slow | 97 s |
| sparenbl | fast, -40 and 125 C (two runs) | 106 s |
| sparenbl | slow, -40 and 125 C (two runs) | 140 s |
| leakage_spare | fast, nominal and 10 samples | 79 s |
| pattern | typical, with the spare | 1,041 s (892 s for the same deck before the spare) |

### Not run yet

- The repair bench at fast, sf_cold and fs_hot, and the crossings.
- A whole-macro pattern with the repair on, and the setup and hold of REDEN, REDCOL and of A and D with the repair on.
- The pattern at the other four corners with the spare in, and a whole `signoff run`.
- The model does not know the spare: its leakage counts 256 cells, and its read time is that of a plain read.
