* default: three stacked PMOS at 2.5 times the inverter PMOS, parallel NMOS as in the inverter
.subckt nor3 A B C Y VDD VSS wn=0.3u wp=1.5u
MPA S1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.2u} as={wp*0.34u} pd={2*wp+0.4u} ps={2*wp+0.68u}
MPB S2 B S1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.2u} as={wp*0.2u} pd={2*wp+0.4u} ps={2*wp+0.4u}
MPC Y C S2 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={2*wp+0.4u}
MNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
MNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
MNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends nor3
