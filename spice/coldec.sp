.subckt coldec CA1 CA0 CSEN SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS
* ADDRESS COMPLEMENTS
XI1 CA1 CA1B VDD VSS inv wn=0.3u wp=0.6u   $ two select gates each
XI0 CA0 CA0B VDD VSS inv wn=0.3u wp=0.6u   $ two select gates each

* SELECT GATES
* SELB drives four mux PMOS (0.6u each) and 60 um of wire, about 14 fF
XN0 CA1B CA0B CSEN SELB0 VDD VSS nand3 wn=0.9u wp=0.9u
XN1 CA1B CA0 CSEN SELB1 VDD VSS nand3 wn=0.9u wp=0.9u
XN2 CA1 CA0B CSEN SELB2 VDD VSS nand3 wn=0.9u wp=0.9u
XN3 CA1 CA0 CSEN SELB3 VDD VSS nand3 wn=0.9u wp=0.9u

* SEL drives eight mux NMOS gates (0.6u each) and 60 um of wire, about 16 fF
XD0 SELB0 SEL0 VDD VSS inv wn=0.6u wp=1.2u
XD1 SELB1 SEL1 VDD VSS inv wn=0.6u wp=1.2u
XD2 SELB2 SEL2 VDD VSS inv wn=0.6u wp=1.2u
XD3 SELB3 SEL3 VDD VSS inv wn=0.6u wp=1.2u
.ends coldec
