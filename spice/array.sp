* Word line: 58 um of Metal3 across 17 columns, 0.092 fF/um from the kit's tech LEF raised to
* 0.13 fF/um for coupling, 7.6 fF.
* Spare steering: ONE and ZERO run up to 70 um from the spare I/O beside slice 3 to a slice's
* sense amplifier, 9 fF each.
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D0 D1 D2 D3 WE BOOST T0 T1 T2 SAE Q0 Q1 Q2 Q3 SPSEL SPSELB SPD SPWE SPBOOST SPSAE TAKEB3 TAKEB2 TAKEB1 TAKEB0 VDD VSS
XS0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D0 WE BOOST T0 T1 T2 VSS SAE Q0 ONE0 ZERO0 VDD VSS slice
XS1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D1 WE BOOST T0 T1 T2 VSS SAE Q1 ONE1 ZERO1 VDD VSS slice
XS2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D2 WE BOOST T0 T1 T2 VSS SAE Q2 ONE2 ZERO2 VDD VSS slice
XS3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 D3 WE BOOST T0 T1 T2 VSS SAE Q3 ONE3 ZERO3 VDD VSS slice

* SPARE COLUMN
XSP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SPSEL SPSELB SPD SPWE SPBOOST T0 T1 T2 SPSAE TAKEB3 TAKEB2 TAKEB1 TAKEB0 ONE3 ONE2 ONE1 ONE0 ZERO3 ZERO2 ZERO1 ZERO0 VDD VSS spare

* WORD-LINE WIRE
CWL0 WL0 VSS 7.6f
CWL1 WL1 VSS 7.6f
CWL2 WL2 VSS 7.6f
CWL3 WL3 VSS 7.6f
CWL4 WL4 VSS 7.6f
CWL5 WL5 VSS 7.6f
CWL6 WL6 VSS 7.6f
CWL7 WL7 VSS 7.6f
CWL8 WL8 VSS 7.6f
CWL9 WL9 VSS 7.6f
CWL10 WL10 VSS 7.6f
CWL11 WL11 VSS 7.6f
CWL12 WL12 VSS 7.6f
CWL13 WL13 VSS 7.6f
CWL14 WL14 VSS 7.6f
CWL15 WL15 VSS 7.6f

* STEERING WIRE
CONE0 ONE0 VSS 9f
CONE1 ONE1 VSS 9f
CONE2 ONE2 VSS 9f
CONE3 ONE3 VSS 9f
CZERO0 ZERO0 VSS 9f
CZERO1 ZERO1 VSS 9f
CZERO2 ZERO2 VSS 9f
CZERO3 ZERO3 VSS 9f
.ends array
