* NBL wire: 20 um of Metal2 from the write driver to the bank, 0.13 fF/um as for the bit line.
.subckt wcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB D WE BOOST T0 T1 T2 VREF VDD VSS
XC BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB VDD VSS col
XD D WE BOOST ASSIST DL DLB NBL VREF VDD VSS wdrv
XB BOOST T0 T1 T2 NBL ASSIST VDD VSS boost
CNBL NBL VSS 2.6f
.ends wcol
