* default: PMOS twice the NMOS for equal edges, both at the logic minimum of 0.3u
.subckt inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
MN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends inv
