* Undrawn column: the bare core with its estimated wire loads.
* Bit-line wire: 75 um of Metal2 at 0.2 um, 0.093 fF/um to ground from the kit's tech LEF
* (area 0.0181 fF/um2, edge 0.0447 fF/um), raised to 0.13 fF/um for coupling to the
* neighbouring pair and the word-line crossings, so 10 fF a bit line. Its 40 ohm of Metal2 is
* negligible against the mux leg and is left out.
.subckt col BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB VDD VSS
XC BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB VDD VSS colcore

* BIT-LINE WIRE
CBL BL VSS 10f
CBLB BLB VSS 10f
.ends col
