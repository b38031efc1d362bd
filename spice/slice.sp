* Data line: 25 um of Metal2 across the four columns to the sense amplifier, 0.13 fF/um, 3 fF.
.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D WE BOOST T0 T1 T2 VREF SAE Q FORCE1 FORCE0 VDD VSS
XW BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL0 SELB0 D WE BOOST T0 T1 T2 VREF VDD VSS wcol
XC1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL1 SELB1 VDD VSS col
XC2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL2 SELB2 VDD VSS col
XC3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL3 SELB3 VDD VSS col
XDP PREB DL DLB VDD dlpre
XSA SAE DL DLB Q SETB RESETB FORCE1 FORCE0 VDD VSS sa

* DATA-LINE WIRE
CDL DL VSS 3f
CDLB DLB VSS 3f
.ends slice
