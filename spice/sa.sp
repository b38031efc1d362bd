.subckt sa SAE DL DLB Q SETB RESETB FORCE1 FORCE0 VDD VSS

* STRONGARM LATCH
MTAIL tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a 4 um tail was no faster at ss, cold and kicks back harder
MINL left DL tail VSS sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ area sets offset, kept near 1 fF on the data line
MINR right DLB tail VSS sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to MINL
MNL setb resetb left VSS sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ longer than minimum for matching
MNR resetb setb right VSS sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to MNL
MPL setb resetb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores the losing side to VDD
MPR resetb setb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to MPL

* RESET WHILE SAE IS LOW
MRSL setb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ recharges its output within a short SAE low phase
MRSR resetb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to MRSL
MRIL left SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears the memory of the last decision
MRIR right SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to MRIL

* NAND LATCH
MSETP state setb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ narrow, its gate load follows the stored state and skews the offset
MSETF state stateb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equal to MSETP
MSETN1 state stateb setstack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, widened
MSETN2 setstack setb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ SETB at the foot so its load does not follow the stored state
MRSTP stateb resetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as MSETP
MRSTF stateb state VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equal to MRSTP
MRSTN1 stateb state resetstack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, widened
MRSTN2 resetstack resetb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ RESETB at the foot, as on the set side

* OUTPUT BUFFER
MDRIVEP qb state VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small first stage keeps the latch nodes light
MDRIVEN qb state VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the PMOS width for equal edges
MOUTP Q qb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the pin load near 10 fF
MOUTN Q qb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half the PMOS width for equal edges

* SPARE OVERRIDE
* On a repaired read the spare column's StrongARM pulls SETB or RESETB low through these, after
* this StrongARM has resolved, and flips it against its 1 um PMOS; that takes 0.7 um at sf, -40 C.
MF1 SETB FORCE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 1.5 times the width that flips it
MF0 RESETB FORCE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to MF1
.ends sa
