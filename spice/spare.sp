* Spare column: the drawn write column on its own gated controls, with the spare I/O.
* Data line: 25 um of Metal2 across the I/O to the sense amplifier, 0.13 fF/um, 3 fF, as in a slice.
.subckt spare WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SPSEL SPSELB SPD SPWE SPBOOST T0 T1 T2 SPSAE TAKEB3 TAKEB2 TAKEB1 TAKEB0 ONE3 ONE2 ONE1 ONE0 ZERO3 ZERO2 ZERO1 ZERO0 VDD VSS
XW BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB DL DLB SPSEL SPSELB SPD SPWE SPBOOST T0 T1 T2 VSS VDD VSS wcol
XIO PREB SPSAE DL DLB TAKEB3 TAKEB2 TAKEB1 TAKEB0 ONE3 ONE2 ONE1 ONE0 ZERO3 ZERO2 ZERO1 ZERO0 VDD VSS spareio

* DATA-LINE WIRE
CDL DL VSS 3f
CDLB DLB VSS 3f
.ends spare
