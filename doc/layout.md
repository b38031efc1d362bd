# Drawn write column

The write column of data bit 0 is drawn: the precharge, the 16 cells and the mux leg of one bit-line pair (colcore), its write driver (wdrv) and its boost bank (boost). `make gds` runs layout/wcol.py, which imports one klayout.db module a block (layout/colcore.py, layout/wdrv.py, layout/boost.py) and writes build/gds/wcol.gds. The GDS is never committed. Every device is drawn from layers (Activ, GatPoly, Cont, pSD, NWell and the metals) under the kit's ordinary logic rules, except the fourteen MIMs, which are the kit's cmim PCell.

![wcol layout](wcol_layout.png)

`make png` draws doc/wcol_layout.png from the GDS with layout/png.py.

## Floor plan

| Block | Size (um) | Place |
|---|---|---|
| colcore | 4.40 x 35.15 | top, centred over the driver's data-line pins |
| wdrv | 17.02 x 13.48 | middle, 2.6 um above the bank |
| boost | 24.01 x 7.55 | bottom |
| wcol | 27.21 x 61.38 bounding box | area 1670.1 um2 as `signoff run signoff/wcol.toml` reports it |

- The cell is 4.40 x 1.84 um. Odd rows are mirrored, so neighbouring rows share their bit-line and supply contacts. Row 0 sits next to the mux leg and row 15, the far cell, under the precharge.
- BL and BLB run on Metal2 over the whole column, and the access devices, bit-line contacts, storage-node diffusion and mux leg are mirrored about the column's centre line. The two bit lines carry 10.57 and 10.58 fF of wiring in the extraction. The inverter gates inside the cell are not mirrored, because the gate poly crosses the other node's Metal1.
- Word lines are poly with a stacked contact, Via1 and Via2 at each access device, strapped on Metal3.
- The write driver has three rows: the driver devices on an NBL source rail next to the bank, then two standard-cell-style rows of gates on shared VDD and VSS rails. The DL half and the DLB half of the driver are mirror images. The clamp is two 1.2 um fingers at the right end of the driver row, sharing their VREF contact.
- The bank is one row of seven identical units, weights in the order 4 2 4 1 4 2 4 (units 3, 1, 4, 0, 5, 2 and 6). Each unit stacks its plate MIM under its NBL MIM, the midpoint rises through a TopVia1 beside the caps, and one TopMetal1 strip joins every NBL plate. The bank's gates and keepers sit under the array, and the plate buses run on Metal4.
- A channel at the left carries VSS, VDD and BOOST on vertical Metal2, and every block's supply and BOOST straps run to it on Metal3. DL, DLB and ASSIST step between blocks on Metal3 with a Via2 at each end. NBL leaves the driver's source rail and crosses to the bank's tap at its right end on Metal3.
- Substrate and well ties are drawn in every block. The worst LU.b distance is 15.05 um (rules/lub.py, below).
- Every port is labelled on its metal's pin purpose in the top cell.

## Extracted wiring

From `signoff extract signoff/wcol.toml wcol` (capacitance only, as signed off), the sum of the wiring capacitors on each net, junctions excluded:

| Net | Wiring (fF) |
|---|---|
| BL, BLB | 10.57, 10.58 |
| DL, DLB | 2.76, 2.89 |
| NBL | 9.42, of which about 2.9 fF couples to the bank's midpoints |
| BOOST | 8.86 |

The nbl bench reads Cp, the capacitance that the bank pulls below ground (the written bit line, the data line and NBL with their junctions), from the NBL step at the plate edge.

## Own rule scripts

The kit's deck checks LU.b and the wide-metal spacing rules, and two scripts of our own measure them as well, so the margins are printed as figures (signoff/wcol.toml, benches lub and widespace):

- rules/lub.py takes the N+ areas outside every NWell (Activ less pSD and NWell) and the substrate ties (contacted Activ under pSD outside NWell), and prints the largest distance from a point of N+ to the nearest tie (on a 0.1 um grid, so at most 0.07 um low) and the number of N+ areas with a point beyond 20 um.
- rules/widespace.py takes, on each metal, the parts wider than the rule's width and measures the gaps between them and any metal of the layer over a parallel run above the rule's run: Metal1 wider than 0.3 um needs 0.22 um over 1 um; Metal2 to Metal5 wider than 0.39 um need 0.24 um over 1 um, and 0.6 um where width and run pass 10 um; TopMetal2 wider than 5 um needs 5 um over 50 um. It prints the gaps under the rule and the smallest margin to the rule (1.0 where no gap comes within 1 um of it).

Both fail on a missing or unreadable GDS, on a layout without the layers that they look at, and LU.b on a layout without a substrate tie. Their tests run on small GDS cases that tests/cases/gen_rule_cases.py writes into a scratch folder at each test run, so no GDS is committed.

## Layout fault

tests/faults/jog_missing_via.patch drops the lower Via2 of every Metal3 step in layout/wcol.py, which leaves the driver's data lines and the bank's ASSIST open. It is a [[fault]] of signoff/wcol.toml and must fail LVS.

## Building the GDS

`make gds` runs layout/wcol.py once. The kit's PCell library writes and then deletes /tmp/bondpad_code_pre.py while it loads, so two layout builds started at the same moment on one machine can stop with a missing-file error; builds in separate clones are started one after another.
