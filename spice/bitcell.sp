* HALF CELL
* The read-margin bench opens the loop on this subcircuit, so each inverter keeps its access device here.
.subckt bitcell_half OUT IN BL WL VDD VSS
MPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ longer than minimum, the largest leaker at 0.13 um and easier to write over
MPD OUT IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the access width for read stability at fs, hot and fast
MAX BL WL OUT VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum length has the highest Vth of the reverse short-channel curve, so the least leakage
.ends bitcell_half

* CELL
.subckt bitcell BL BLB WL VDD VSS
XL Q QB BL WL VDD VSS bitcell_half
XR QB Q BLB WL VDD VSS bitcell_half
.ends bitcell
