* default: stacked PMOS at twice the inverter PMOS, parallel NMOS as in the inverter
.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u
MPA S A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.2u} as={wp*0.34u} pd={2*wp+0.4u} ps={2*wp+0.68u}
MPB Y B S VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={2*wp+0.4u}
MNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
MNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends nor2
