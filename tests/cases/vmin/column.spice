* two rows of the extracted column, in the form that the extractor writes
.subckt wcol BL BLB WL14 WL15 VDD VSS
X1 xc_x15_q WL15 BL VSS sg13_lv_nmos ad=0.13762p pd=1.32u as=56.25f ps=0.75u w=0.15u l=0.13u pre_layout=0
X2 xc_x14_q WL14 BL VSS sg13_lv_nmos ad=0.13762p pd=1.32u as=56.25f ps=0.75u w=0.15u l=0.13u pre_layout=0
X55 VSS xc_x15_qb xc_x15_q VSS sg13_lv_nmos ad=0.1455p pd=1.57u as=0.13762p ps=1.32u w=0.3u l=0.13u pre_layout=0
X56 VSS xc_x14_qb xc_x14_q VSS sg13_lv_nmos ad=0.1455p pd=1.57u as=0.13762p ps=1.32u w=0.3u l=0.13u pre_layout=0
X85 VDD xc_x15_qb xc_x15_q VDD sg13_lv_pmos ad=0.1125p pd=1.5u as=0.162p ps=2.16u w=0.15u l=0.2u pre_layout=0
X94 VSS xc_x15_q xc_x15_qb VSS sg13_lv_nmos ad=0.2655p pd=2.37u as=77.625f ps=0.92u
+ w=0.3u l=0.13u pre_layout=0
X107 xc_x15_qb WL15 BLB VSS sg13_lv_nmos ad=77.625f pd=0.92u as=56.25f ps=0.75u w=0.15u l=0.13u pre_layout=0
X182 VDD xc_x15_q xc_x15_qb VDD sg13_lv_pmos ad=0.1725p pd=2.3u as=0.102p ps=1.36u w=0.15u l=0.2u pre_layout=0
Cw36 BL xc_x15_q 4.643e-17
Cw781 xc_x15_q xc_x15_qb 1.8954e-16
.ends wcol

* a block outside the column whose nets happen to carry the same names
.subckt other xc_x15_q xc_x15_qb VDD VSS
X1 xc_x15_q xc_x15_qb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends other
