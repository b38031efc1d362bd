.subckt dlpre PREB DL DLB VDD
MPL DL PREB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ restores 15 fF of data line from NBL within 0.3 ns at slow
MPR DLB PREB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MPL
MEQ DL PREB DLB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ equaliser, removes the SA's input offset from unequal restore
.ends dlpre
