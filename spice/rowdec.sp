.subckt rowdec RA3 RA2 RA1 RA0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD VSS
* ADDRESS COMPLEMENTS
XI3 RA3 RA3B VDD VSS inv wn=0.3u wp=0.6u   $ two predecoder gates each
XI2 RA2 RA2B VDD VSS inv wn=0.3u wp=0.6u   $ two predecoder gates each
XI1 RA1 RA1B VDD VSS inv wn=0.3u wp=0.6u   $ two predecoder gates each
XI0 RA0 RA0B VDD VSS inv wn=0.3u wp=0.6u   $ two predecoder gates each

* HIGH PREDECODE
XH0 RA3B RA2B PHB0 VDD VSS nand2
XH1 RA3B RA2 PHB1 VDD VSS nand2
XH2 RA3 RA2B PHB2 VDD VSS nand2
XH3 RA3 RA2 PHB3 VDD VSS nand2
* each PH line feeds four row gates
XHD0 PHB0 PH0 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XHD1 PHB1 PH1 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XHD2 PHB2 PH2 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XHD3 PHB3 PH3 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire

* LOW PREDECODE
* WLEN enters here so no word line can glitch while the address latches are open
XL0 RA1B RA0B WLEN PLB0 VDD VSS nand3
XL1 RA1B RA0 WLEN PLB1 VDD VSS nand3
XL2 RA1 RA0B WLEN PLB2 VDD VSS nand3
XL3 RA1 RA0 WLEN PLB3 VDD VSS nand3
XLD0 PLB0 PL0 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XLD1 PLB1 PL1 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XLD2 PLB2 PL2 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire
XLD3 PLB3 PL3 VDD VSS inv wn=0.45u wp=0.9u   $ four row gates and 20 um of wire

* ROW GATES
XR0 PH0 PL0 WLB0 VDD VSS nand2
XR1 PH0 PL1 WLB1 VDD VSS nand2
XR2 PH0 PL2 WLB2 VDD VSS nand2
XR3 PH0 PL3 WLB3 VDD VSS nand2
XR4 PH1 PL0 WLB4 VDD VSS nand2
XR5 PH1 PL1 WLB5 VDD VSS nand2
XR6 PH1 PL2 WLB6 VDD VSS nand2
XR7 PH1 PL3 WLB7 VDD VSS nand2
XR8 PH2 PL0 WLB8 VDD VSS nand2
XR9 PH2 PL1 WLB9 VDD VSS nand2
XR10 PH2 PL2 WLB10 VDD VSS nand2
XR11 PH2 PL3 WLB11 VDD VSS nand2
XR12 PH3 PL0 WLB12 VDD VSS nand2
XR13 PH3 PL1 WLB13 VDD VSS nand2
XR14 PH3 PL2 WLB14 VDD VSS nand2
XR15 PH3 PL3 WLB15 VDD VSS nand2

* WORD-LINE DRIVERS
* 32 access gates and 50 um of wire, about 16 fF: 0.5u/1.0u drivers rise in under 100 ps at slow.
* The drivers' PMOS and their well sit on VWL, so a selected word line rises only to VWL.
XW0 WLB0 WL0 VWL VSS inv wn=0.5u wp=1.0u
XW1 WLB1 WL1 VWL VSS inv wn=0.5u wp=1.0u
XW2 WLB2 WL2 VWL VSS inv wn=0.5u wp=1.0u
XW3 WLB3 WL3 VWL VSS inv wn=0.5u wp=1.0u
XW4 WLB4 WL4 VWL VSS inv wn=0.5u wp=1.0u
XW5 WLB5 WL5 VWL VSS inv wn=0.5u wp=1.0u
XW6 WLB6 WL6 VWL VSS inv wn=0.5u wp=1.0u
XW7 WLB7 WL7 VWL VSS inv wn=0.5u wp=1.0u
XW8 WLB8 WL8 VWL VSS inv wn=0.5u wp=1.0u
XW9 WLB9 WL9 VWL VSS inv wn=0.5u wp=1.0u
XW10 WLB10 WL10 VWL VSS inv wn=0.5u wp=1.0u
XW11 WLB11 WL11 VWL VSS inv wn=0.5u wp=1.0u
XW12 WLB12 WL12 VWL VSS inv wn=0.5u wp=1.0u
XW13 WLB13 WL13 VWL VSS inv wn=0.5u wp=1.0u
XW14 WLB14 WL14 VWL VSS inv wn=0.5u wp=1.0u
XW15 WLB15 WL15 VWL VSS inv wn=0.5u wp=1.0u
.ends rowdec
