# sram64x4

sram64x4 is a 256-bit (64 words by 4 bits) single-port synchronous SRAM hard macro on IHP SG13G2,
built from the kit's sg13_lv devices on one supply of 1.08 to 1.32 V for -40 to 125 C. It is aimed
at an automotive microcontroller. The 6T cell keeps a narrow access device for read stability, and
a capacitively coupled negative bit-line pulse (NBL) with a 3-bit trim code gives the write
margin back at low supply and cold.

Every block is hand-written SPICE in spice/. The macro is a first cut that writes and reads its
checkerboard at the typical corner. Nothing is drawn yet.

## Block diagram

```
             A[5:2]            A[1:0]          D[3:0]   TRIM[2:0]
               |                 |                |          |
 CLK  ---> inlatch x12 (transparent only while LOPEN is high)
 CEN       |        |            |                |          |
 WEN       v        v            v                v          v
        +------+ +--------+ +--------+   +--------------------------------+
        | ctrl | | rowdec | | coldec |   | 4 slices, one per data bit:    |
        |      | | NAND   | | 2-to-4 |   |  wcol = col + wdrv + boost     |
        | FF + | | predec |-+--------+-->|  3 x col (16 cells, precharge, |
        |sdelay| | WL drv |--- WL[15:0]->|           mux leg)             |
        +------+ +--------+              |  dlpre, sa (StrongARM + latch) |
   PREB WLEN CSEN WE BOOST SAE LOPEN     +--------------------------------+
                                                      |
                                                    Q[3:0]
```

## Results

Figures from the schematic of every block with estimated wire loads. Each names its bench and
corner. The full table of the last sign-off run is in build/signoff/sram64x4/spec/table.md after
`make test`.

RESULTS_TABLE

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
targets of their own: `make crossings` runs the pattern bench at the other four corners.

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
