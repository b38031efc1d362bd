* Control wires run across the four slices, about 60 um of Metal2 or Metal3 at 0.13 fF/um,
* so 8 fF each. Latch outputs run about 40 um to the decoders and the control, 5 fF each.
* The spare's gated controls and data run about 75 um from the control strip to the spare I/O
* beside slice 3, 10 fF each, and PREB reaches 17 um past slice 3, 2 fF more.
.subckt sram64x4 CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 RA REDEN REDCOL3 REDCOL2 REDCOL1 REDCOL0 Q3 Q2 Q1 Q0 VDD VSS
* INPUT LATCHES
XLA5 LOPEN LOPENB A5 RA3 VDD VSS inlatch
XLA4 LOPEN LOPENB A4 RA2 VDD VSS inlatch
XLA3 LOPEN LOPENB A3 RA1 VDD VSS inlatch
XLA2 LOPEN LOPENB A2 RA0 VDD VSS inlatch
XLA1 LOPEN LOPENB A1 CA1 VDD VSS inlatch
XLA0 LOPEN LOPENB A0 CA0 VDD VSS inlatch
XLD3 LOPEN LOPENB D3 DI3 VDD VSS inlatch
XLD2 LOPEN LOPENB D2 DI2 VDD VSS inlatch
XLD1 LOPEN LOPENB D1 DI1 VDD VSS inlatch
XLD0 LOPEN LOPENB D0 DI0 VDD VSS inlatch
XLW LOPEN LOPENB WEN WENL VDD VSS inlatch
XLC LOPEN LOPENB CEN CENL VDD VSS inlatch

* CONTROL AND DECODE
XCT CLK CENL WENL PREB WLEN CSEN WE BOOST SAE LOPEN LOPENB VDD VSS ctrl
XRD RA3 RA2 RA1 RA0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD VSS rowdec
XVW RA WLEN VWL VDD VSS vwl
XCD CA1 CA0 CSEN SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS coldec
XRM REDEN REDCOL3 REDCOL2 REDCOL1 REDCOL0 CA1 CA0 CSEN WE BOOST SAE DI3 DI2 DI1 DI0 SPSEL SPSELB SPWE SPBOOST SPSAE SPD
+ TAKEB3 TAKEB2 TAKEB1 TAKEB0 VDD VSS redmatch

* ARRAY
XAR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ DI0 DI1 DI2 DI3 WE BOOST TRIM0 TRIM1 TRIM2 SAE Q0 Q1 Q2 Q3 SPSEL SPSELB SPD SPWE SPBOOST SPSAE TAKEB3 TAKEB2 TAKEB1 TAKEB0
+ VDD VSS array

* CONTROL WIRES
CPREB PREB VSS 8f
CWE WE VSS 8f
CBOOST BOOST VSS 8f
CSAE SAE VSS 8f
CLOPEN LOPEN VSS 8f
CLOPENB LOPENB VSS 8f
CSEL0 SEL0 VSS 8f
CSEL1 SEL1 VSS 8f
CSEL2 SEL2 VSS 8f
CSEL3 SEL3 VSS 8f
CSELB0 SELB0 VSS 8f
CSELB1 SELB1 VSS 8f
CSELB2 SELB2 VSS 8f
CSELB3 SELB3 VSS 8f
CVWL VWL VSS 4f   $ 30 um along the 16 drivers

* SPARE WIRES
CSPSEL SPSEL VSS 10f
CSPSELB SPSELB VSS 10f
CSPWE SPWE VSS 10f
CSPBOOST SPBOOST VSS 10f
CSPSAE SPSAE VSS 10f
CSPD SPD VSS 10f
CPREBS PREB VSS 2f

* LATCH OUTPUTS
CRA3 RA3 VSS 5f
CRA2 RA2 VSS 5f
CRA1 RA1 VSS 5f
CRA0 RA0 VSS 5f
CCA1 CA1 VSS 5f
CCA0 CA0 VSS 5f
CDI3 DI3 VSS 5f
CDI2 DI2 VSS 5f
CDI1 DI1 VSS 5f
CDI0 DI0 VSS 5f
CWENL WENL VSS 5f
CCENL CENL VSS 5f
.ends sram64x4
