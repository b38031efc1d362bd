Read static noise margin with the word line held by its own driver on the underdriven rail

* SUPPLY AND READ BIAS
VDD vdd 0 {vdd}
VREAD read 0 {vdd}
RBL read bl 50
RBLB read blb 50
.param ra=1

* WORD LINE
* Row 15 is selected with WLEN high, so its driver holds the word line at VWL as in an access,
* with the divider drawing its current.
VRAPIN rapinsource 0 {ra*vdd}
RRAPIN rapinsource rapin 200
RWLEN read wlen 200
RRA3 read ra3 200
RRA2 read ra2 200
RRA1 read ra1 200
RRA0 read ra0 200
XD ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV rapin wlen vwl vdd 0 vwl

* SWEPT INPUTS
VSWEEP sweep 0 0
RINL sweep inl 100
RINR sweep inr 100

* BOTH HALVES OF ONE CELL
XL outl inl bl wl15 vdd 0 bitcell_half
XR outr inr blb wl15 vdd 0 bitcell_half

.dc VSWEEP 0 {vdd} 1m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
* ngspice runs in the run folder, so these land where snm.py reads them
wrdata snm_left.dat v(outl)
wrdata snm_right.dat v(outr)
let underdrive = 1000 * (v(vdd)[0] - v(wl15)[0])
echo "underdrive_mv = $&underdrive"
.endc

.end
