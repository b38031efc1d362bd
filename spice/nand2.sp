* default: stacked NMOS at 1.5 times the inverter width, parallel PMOS as in the inverter
.subckt nand2 A B Y VDD VSS wn=0.45u wp=0.6u
MPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MNA Y A S VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={2*wn+0.4u}
MNB S B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={2*wn+0.4u} ps={2*wn+0.68u}
.ends nand2
