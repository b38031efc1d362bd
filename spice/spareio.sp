.subckt spareio PREB SAE DL DLB TAKEB3 TAKEB2 TAKEB1 TAKEB0 ONE3 ONE2 ONE1 ONE0 ZERO3 ZERO2 ZERO1 ZERO0 VDD VSS
* IDLE LEGS
* No column stands over them. They give the data lines the load of a slice's three other ways.
XM1 VDD VDD DL DLB VSS VDD VDD VSS muxleg
XM2 VDD VDD DL DLB VSS VDD VDD VSS muxleg
XM3 VDD VDD DL DLB VSS VDD VDD VSS muxleg

XDP PREB DL DLB VDD dlpre

* STRONGARM
* The same sense amplifier as a slice's. Its own latch is kept, so SETB and RESETB carry a slice's
* load, and its output is left open.
XSA SAE DL DLB SPAREQ SETB RESETB VSS VSS VDD VSS sa

* STEERING
* SETB and RESETB are high while SAE is low, so SET and RESET stay low between reads. TAKEB is
* static, so the pass gate of the repaired slice stays on and the others hold their lines low.
XS SETB SET VDD VSS inv wn=0.6u wp=1.2u   $ one pass gate and 70 um of wire to a slice
XR RESETB RESET VDD VSS inv wn=0.6u wp=1.2u   $ same as XS
XT0 TAKEB0 TAKE0 VDD VSS inv
XT1 TAKEB1 TAKE1 VDD VSS inv
XT2 TAKEB2 TAKE2 VDD VSS inv
XT3 TAKEB3 TAKE3 VDD VSS inv
MNO0 SET TAKE0 ONE0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ the override gate and 70 um of wire, about 10 fF
MPO0 SET TAKEB0 ONE0 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ passes the top of the edge, which MNO0 drops
MHO0 ONE0 TAKEB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ holds a line that is not taken at VSS
MNZ0 RESET TAKE0 ZERO0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPZ0 RESET TAKEB0 ZERO0 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHZ0 ZERO0 TAKEB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNO1 SET TAKE1 ONE1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPO1 SET TAKEB1 ONE1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHO1 ONE1 TAKEB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNZ1 RESET TAKE1 ZERO1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPZ1 RESET TAKEB1 ZERO1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHZ1 ZERO1 TAKEB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNO2 SET TAKE2 ONE2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPO2 SET TAKEB2 ONE2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHO2 ONE2 TAKEB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNZ2 RESET TAKE2 ZERO2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPZ2 RESET TAKEB2 ZERO2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHZ2 ZERO2 TAKEB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNO3 SET TAKE3 ONE3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPO3 SET TAKEB3 ONE3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHO3 ONE3 TAKEB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
MNZ3 RESET TAKE3 ZERO3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MNO0
MPZ3 RESET TAKEB3 ZERO3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as MPO0
MHZ3 ZERO3 TAKEB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ same as MHO0
.ends spareio
