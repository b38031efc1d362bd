* Drawn write column. Its wires come from extraction, so the netlist holds no estimated load.
.subckt wcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB D WE BOOST T0 T1 T2 VREF VDD VSS
XC BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SEL SELB VDD VSS colcore
XD D WE BOOST ASSIST DL DLB NBL VREF VDD VSS wdrv
XB BOOST T0 T1 T2 NBL ASSIST VDD VSS boost
.ends wcol
