Read static noise margin, butterfly of one cell opened at both storage nodes

* SUPPLY AND READ BIAS
VDD vdd 0 {vdd}
VREAD read 0 {vdd}
RBL read bl 50
RBLB read blb 50
RWL read wl 50

* SWEPT INPUTS
VSWEEP sweep 0 0
RINL sweep inl 100
RINR sweep inr 100

* BOTH HALVES OF ONE CELL
XL outl inl bl wl vdd 0 bitcell_half
XR outr inr blb wl vdd 0 bitcell_half

.dc VSWEEP 0 {vdd} 1m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
* ngspice runs in the run folder, so these land where snm.py reads them
wrdata snm_left.dat v(outl)
wrdata snm_right.dat v(outr)
.endc

.end
