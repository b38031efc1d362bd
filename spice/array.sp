* Word line: 55 um of Metal3 across 16 columns, 0.092 fF/um from the kit's tech LEF raised to
* 0.13 fF/um for coupling, 7 fF.
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D0 D1 D2 D3 WE BOOST T0 T1 T2 SAE Q0 Q1 Q2 Q3 VDD VSS
XS0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D0 WE BOOST T0 T1 T2 VSS SAE Q0 VDD VSS slice
XS1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D1 WE BOOST T0 T1 T2 VSS SAE Q1 VDD VSS slice
XS2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D2 WE BOOST T0 T1 T2 VSS SAE Q2 VDD VSS slice
XS3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D3 WE BOOST T0 T1 T2 VSS SAE Q3 VDD VSS slice

* WORD-LINE WIRE
CWL0 WL0 VSS 7f
CWL1 WL1 VSS 7f
CWL2 WL2 VSS 7f
CWL3 WL3 VSS 7f
CWL4 WL4 VSS 7f
CWL5 WL5 VSS 7f
CWL6 WL6 VSS 7f
CWL7 WL7 VSS 7f
CWL8 WL8 VSS 7f
CWL9 WL9 VSS 7f
CWL10 WL10 VSS 7f
CWL11 WL11 VSS 7f
CWL12 WL12 VSS 7f
CWL13 WL13 VSS 7f
CWL14 WL14 VSS 7f
CWL15 WL15 VSS 7f
.ends array
