.subckt muxleg BL BLB DL DLB SEL SELB VDD VSS
MNL BL SEL DL VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u      $ carries the write low and NBL, kept under 2 kohm
MPL BL SELB DL VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u     $ passes the high side near VDD for reads
MNR BLB SEL DLB VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ same as MNL
MPR BLB SELB DLB VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ same as MPL
.ends muxleg
