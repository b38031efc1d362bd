* default: three stacked NMOS at twice the inverter width, parallel PMOS as in the inverter
.subckt nand3 A B C Y VDD VSS wn=0.6u wp=0.6u
MPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MNA Y A S1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={2*wn+0.4u}
MNB S1 B S2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.2u} pd={2*wn+0.4u} ps={2*wn+0.4u}
MNC S2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={2*wn+0.4u} ps={2*wn+0.68u}
.ends nand3
