.subckt redmatch REDEN REDCOL3 REDCOL2 REDCOL1 REDCOL0 CA1 CA0 CSEN WE BOOST SAE DI3 DI2 DI1 DI0 SPSEL SPSELB SPWE SPBOOST SPSAE SPD TAKEB3 TAKEB2 TAKEB1 TAKEB0 VDD VSS
* COLUMN MATCH
* CA1 and CA0 come from the input latches and hold through the access, so HIT is a level for the
* whole access, unlike CSEN.
XR1 REDCOL1 R1B VDD VSS inv
XR0 REDCOL0 R0B VDD VSS inv
XC1 CA1 C1B VDD VSS inv
XC0 CA0 C0B VDD VSS inv
XE1H CA1 REDCOL1 E1H VDD VSS nand2
XE1L C1B R1B E1L VDD VSS nand2
XE1 E1H E1L EQ1 VDD VSS nand2
XE0H CA0 REDCOL0 E0H VDD VSS nand2
XE0L C0B R0B E0L VDD VSS nand2
XE0 E0H E0L EQ0 VDD VSS nand2
XH REDEN EQ1 EQ0 HITB VDD VSS nand3
XHI HITB HIT VDD VSS inv wn=0.45u wp=0.9u   $ four gate inputs

* GATED CONTROLS
* The spare's leg, driver, bank and sense amplifier see only these, so they stay idle on every
* access that is not repaired.
XGS HIT CSEN SPSELB VDD VSS nand2 wn=0.6u wp=0.6u   $ one leg's PMOS and 75 um of wire, about 12 fF
XGSI SPSELB SPSEL VDD VSS inv wn=0.6u wp=1.2u
XGW HIT WE SPWEB VDD VSS nand2
XGWI SPWEB SPWE VDD VSS inv wn=0.6u wp=1.2u   $ one write driver and 75 um of wire
XGB HIT BOOST SPBOOSTB VDD VSS nand2
XGBI SPBOOSTB SPBOOST VDD VSS inv wn=0.6u wp=1.2u   $ one driver's reclamp chain, one bank and wire
XGA HIT SAE SPSAEB VDD VSS nand2 wn=1.2u wp=1.2u
XGAI SPSAEB SPSAE VDD VSS inv wn=1.2u wp=2.4u   $ one sense amplifier and 75 um of wire; the repaired read waits on this edge

* DATA BIT DECODE
XR3 REDCOL3 R3B VDD VSS inv
XR2 REDCOL2 R2B VDD VSS inv
XB0 R3B R2B BITB0 VDD VSS nand2
XB1 R3B REDCOL2 BITB1 VDD VSS nand2
XB2 REDCOL3 R2B BITB2 VDD VSS nand2
XB3 REDCOL3 REDCOL2 BITB3 VDD VSS nand2
XBI0 BITB0 BIT0 VDD VSS inv
XBI1 BITB1 BIT1 VDD VSS inv
XBI2 BITB2 BIT2 VDD VSS inv
XBI3 BITB3 BIT3 VDD VSS inv

* REPAIRED SLICE
XT0 REDEN BIT0 TAKEB0 VDD VSS nand2
XT1 REDEN BIT1 TAKEB1 VDD VSS nand2
XT2 REDEN BIT2 TAKEB2 VDD VSS nand2
XT3 REDEN BIT3 TAKEB3 VDD VSS nand2

* DATA SELECT
* The select is static, so plain transmission gates pass the latched data to the spare's driver.
MN0 DI0 BIT0 SPD VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ the mux leg's width; the data settles long before SPWE
MP0 DI0 BITB0 SPD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MN0
MN1 DI1 BIT1 SPD VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ same as MN0
MP1 DI1 BITB1 SPD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MN0
MN2 DI2 BIT2 SPD VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ same as MN0
MP2 DI2 BITB2 SPD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MN0
MN3 DI3 BIT3 SPD VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ same as MN0
MP3 DI3 BITB3 SPD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MN0
.ends redmatch
