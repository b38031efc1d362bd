* Bit-line wire: 75 um of Metal2 at 0.2 um, 0.093 fF/um to ground from the kit's tech LEF
* (area 0.0181 fF/um2, edge 0.0447 fF/um), raised to 0.13 fF/um for coupling to the
* neighbouring pair and the word-line crossings, so 10 fF a bit line in four pieces.
* Metal2 at 0.103 ohm/sq gives about 10 ohm a piece. Row 15 is the far cell.
.subckt col BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB VDD VSS
XP PREB F4 FB4 VDD precharge

X0 F1 FB1 WL0 VDD VSS bitcell
X1 F1 FB1 WL1 VDD VSS bitcell
X2 F1 FB1 WL2 VDD VSS bitcell
X3 F1 FB1 WL3 VDD VSS bitcell
X4 F2 FB2 WL4 VDD VSS bitcell
X5 F2 FB2 WL5 VDD VSS bitcell
X6 F2 FB2 WL6 VDD VSS bitcell
X7 F2 FB2 WL7 VDD VSS bitcell
X8 F3 FB3 WL8 VDD VSS bitcell
X9 F3 FB3 WL9 VDD VSS bitcell
X10 F3 FB3 WL10 VDD VSS bitcell
X11 F3 FB3 WL11 VDD VSS bitcell
X12 F4 FB4 WL12 VDD VSS bitcell
X13 F4 FB4 WL13 VDD VSS bitcell
X14 F4 FB4 WL14 VDD VSS bitcell
X15 F4 FB4 WL15 VDD VSS bitcell

XM BL BLB DL DLB SEL SELB VDD VSS muxleg

* BIT-LINE WIRE
RBL1 BL F1 10
RBL2 F1 F2 10
RBL3 F2 F3 10
RBL4 F3 F4 10
CBL1 F1 VSS 2.5f
CBL2 F2 VSS 2.5f
CBL3 F3 VSS 2.5f
CBL4 F4 VSS 2.5f
RBLB1 BLB FB1 10
RBLB2 FB1 FB2 10
RBLB3 FB2 FB3 10
RBLB4 FB3 FB4 10
CBLB1 FB1 VSS 2.5f
CBLB2 FB2 VSS 2.5f
CBLB3 FB3 VSS 2.5f
CBLB4 FB4 VSS 2.5f
.ends col
