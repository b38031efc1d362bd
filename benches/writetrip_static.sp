Static write trip of the bit cell
.param vstop=-0.5 tramp=200n
.option method=gear reltol=1e-4

* SUPPLY AND WORD LINE
VDD vdd 0 {vdd}
VWL wldrive 0 {vdd}
RWL wldrive wl 200

* BIT LINES
* BL ramps from VDD to vstop at 8 to 9 mV/ns, slow against the cell's own time constants.
VBL bldrive 0 pwl(0 {vdd} 2n {vdd} {2n+tramp} {vstop})
RBL bldrive bl 300
CBL bl 0 33f
VBLB blbdrive 0 {vdd}
RBLB blbdrive blb 300
CBLB blb 0 33f

* CELL, STORING 1
XDUT bl blb wl vdd 0 bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
save v(bl) v(xdut.q) v(xdut.qb)
tran 20p 204n

* START STATE
meas tran qstart find v(xdut.q) at=1.5n
meas tran qbstart find v(xdut.qb) at=1.5n
if qstart - qbstart < 0.5
  echo "error: the cell does not hold 1 with the word line on, no static trip"
  quit 1
end

* TRIP
let tflip = 0
meas tran tflip when v(xdut.q)=v(xdut.qb) cross=1
if tflip < 2n
  echo "error: the cell did not flip with BL down to the end of the ramp"
  quit 1
end
meas tran trip find v(bl) at=tflip
echo "static_trip_v = $&trip"
.endc
.end
