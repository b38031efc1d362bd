.subckt ctrl CLK CEN WEN PREB WLEN CSEN WE BOOST SAE LOPEN LOPENB VDD VSS
* CLOCK BUFFER
XC1 CLK CKB VDD VSS inv wn=0.3u wp=0.6u   $ the pin also drives the latch enables, about 6 fF in all
XC2 CKB CK VDD VSS inv wn=0.3u wp=0.6u   $ four transmission gates only

* START FLIP-FLOP
* D is tied high, so CLK rising sets ACT and DONE clears it. The master is cleared as well,
* because a master still holding 1 would restart the access when DONE fell with CLK high.
MNM VDD CKB M1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ master input, open while CLK is low
MPM VDD CK M1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MNM
XM2 M1 DONEB M2 VDD VSS nand2 wn=0.3u wp=0.3u   $ drives the slave gate and the keeper only
XM3 M2 M3 VDD VSS inv wn=0.15u wp=0.15u l=0.25u   $ weak master keeper
MNMF M3 CK M1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, minimum
MPMF M3 CKB M1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper gate, minimum
MNS M2 CK S1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ slave input, open while CLK is high
MPS M2 CKB S1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MNS
XS2 S1 DONE ACT VDD VSS nor2 wn=0.3u wp=0.9u   $ ACT fans out to five gates and the first sdelay
XS3 ACT S3 VDD VSS inv wn=0.15u wp=0.15u l=0.25u   $ weak slave keeper
MNSF S3 CKB S1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, minimum
MPSF S3 CK S1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper gate, minimum

* ACCESS TIMING
* ACTD follows ACT by one sdelay and times SAE and BOOST; DONE follows ACTD by another and
* ends the access. ACTE trails ACTD by twelve stages, so PREB falls about 0.3 ns after the write
* driver's pull-down has let go at slow.
XTA ACT ACTD VDD VSS sdelay
XTB ACTD DONE VDD VSS sdelay
XDB DONE DONEB VDD VSS inv
XE1 ACTD E1 VDD VSS inv
XE2 E1 E2 VDD VSS inv
XE3 E2 E3 VDD VSS inv
XE4 E3 E4 VDD VSS inv
XE5 E4 E5 VDD VSS inv
XE6 E5 E6 VDD VSS inv
XE7 E6 E7 VDD VSS inv
XE8 E7 E8 VDD VSS inv
XE9 E8 E9 VDD VSS inv
XE10 E9 E10 VDD VSS inv
XE11 E10 E11 VDD VSS inv
XE12 E11 ACTE VDD VSS inv

* MODE
XWB WEN WENB VDD VSS inv
XRD CEN WENB READB VDD VSS nand2
XWR CEN WEN WRITEB VDD VSS nand2
XRI READB READ VDD VSS inv
XWI WRITEB WRITE VDD VSS inv

* WORD LINE AND COLUMN ENABLES
XWL1 ACT CEN WLENB VDD VSS nand2
XWL2 WLENB WLEN VDD VSS inv wn=0.6u wp=1.2u   $ four predecoder inputs and wire
XCS1 ACT CEN CSENB VDD VSS nand2
XCS2 CSENB CSEN VDD VSS inv wn=0.6u wp=1.2u   $ four select gates and wire

* SENSE AND BOOST
XSA1 ACTD READ SAEB VDD VSS nand2
XSA2 SAEB SAE VDD VSS inv wn=0.6u wp=1.2u     $ four sense amplifiers and wire
XBO1 ACTD WRITE BOOSTB VDD VSS nand2
XBO2 BOOSTB BOOST VDD VSS inv wn=0.6u wp=1.2u   $ four write drivers and boost banks

* WRITE ENABLE
* WE ends with ACTD, so the pull-down is off before precharge starts.
XWO ACT ACTD WOB VDD VSS nor2
XWOI WOB WO VDD VSS inv
XWE1 WO WRITE WEB VDD VSS nand2
XWE2 WEB WE VDD VSS inv wn=0.6u wp=1.2u   $ four write drivers

* PRECHARGE
XBZ ACT ACTE IDLE VDD VSS nor2 wn=0.6u wp=1.2u   $ two gates
XBI IDLE BUSY VDD VSS inv
XPR1 IDLE PREB VDD VSS inv wn=1.2u wp=2.4u   $ 32 bit-line and 8 data-line precharge gates, about 40 fF

* LATCH ENABLE
* The latches close straight from the CLK pin, ahead of the start flip-flop, and open once CLK
* is low and the access is over. LOPEN falls one gate after CLK rises and LOPENB rises one gate
* later, which the latch's input gate makes up for. The CLK inputs of XLO and XLK switch near
* VDD/2, so a slow CLK edge moves the closing less.
XLO CLK BUSY LOPEN VDD VSS nor2 wn=1.0u wp=2.0u   $ twelve latches and 60 um of wire, about 19 fF
XLK CLK CKL VDD VSS inv wn=0.6u wp=0.9u   $ drives XLB alone
XLB CKL IDLE LOPENB VDD VSS nand2 wn=2.4u wp=4.0u   $ twelve latches and 60 um of wire, about 13 fF
.ends ctrl
