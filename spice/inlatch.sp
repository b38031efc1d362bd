.subckt inlatch LOPEN LOPENB D Q VDD VSS
* INPUT GATE
* LOPENB comes from ctrl and rises one gate after LOPEN falls. The narrow PMOS and the high
* threshold of XI1 make a rising input need longer to set the latch, which takes up most of that
* gate: the two polarities close within 20 ps of each other at slow and fast.
MNI D LOPEN X VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u   $ wider, see above
MPI D LOPENB X VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, see above

* STORAGE
XI1 X Y VDD VSS inv wn=0.3u wp=0.9u   $ switching point above VDD/2, see above
XIF Y Z VDD VSS inv wn=0.15u wp=0.15u l=0.25u   $ weak keeper, never fights the input gate
MNF Z LOPENB X VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, minimum
MPF Z LOPEN X VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper gate, minimum

* OUTPUT
XO Y Q VDD VSS inv wn=0.6u wp=1.2u   $ drives decoder inputs and 40 um of wire
.ends inlatch
