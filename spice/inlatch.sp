.subckt inlatch LOPEN D Q VDD VSS
XIO LOPEN LOPENB VDD VSS inv wn=0.3u wp=0.6u   $ two gate pairs

* INPUT GATE
MNI D LOPEN X VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ pin load kept small
MPI D LOPENB X VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ same as MNI

* STORAGE
XI1 X Y VDD VSS inv wn=0.3u wp=0.6u   $ drives the keeper and the output stage
XIF Y Z VDD VSS inv wn=0.15u wp=0.15u l=0.25u   $ weak keeper, never fights the input gate
MNF Z LOPENB X VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, minimum
MPF Z LOPEN X VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper gate, minimum

* OUTPUT
XO Y Q VDD VSS inv wn=0.6u wp=1.2u   $ drives decoder inputs and 40 um of wire
.ends inlatch
