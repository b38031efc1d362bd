* subcircuit names as a netlist of the cells sa and bitcell gives them; bodies left out
.subckt inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
.ends inv
.subckt sa SAE DL DLB Q VDD VSS
.ends sa
.subckt bitcell_half OUT IN BL WL VDD VSS
.ends bitcell_half
.subckt bitcell BL BLB WL VDD VSS
.ends bitcell
