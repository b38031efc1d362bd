.subckt precharge PREB BL BLB VDD
MPL BL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ 20 fF back to VDD within 0.3 ns at slow
MPR BLB PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same as MPL
MEQ BL PREB BLB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ equaliser, smaller since it only shares charge
.ends precharge
