Dynamic write trip of the bit cell
.param tedge=100p twl=2n
.option method=gear reltol=1e-4

* SUPPLY AND WORD LINE
* The word line is high for twl between its edges, the boost window of the macro. Runs end
* at 6 ns, so a longer twl must move tend below.
VDD vdd 0 {vdd}
VWL wldrive 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} {0.5n+tedge+twl} {vdd} {0.5n+2*tedge+twl} 0)
RWL wldrive wl 200
CWL wl 0 15f

* BIT LINES
VBL bldrive 0 dc 0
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
save v(vdd) v(bl) v(xdut.q) v(xdut.qb)

* Plots are destroyed between runs, so the search keeps its numbers in shell variables.
set tend = 6n
set tpre = 0.4n
set vfloor = -0.5
set steps = 10

* UPPER BOUND
* The cell must start at Q = 1, and the pulse with BL at VDD must not flip it.
op
let top = v(vdd)
set top = $&top
destroy all
alter vbl dc = $top
tran 5p $tend
meas tran qpre find v(xdut.q) at=$tpre
meas tran q find v(xdut.q) at=$tend
meas tran qb find v(xdut.qb) at=$tend
if qpre < 0.8*$top
  echo "error: the cell does not start at Q = 1"
  quit 1
end
if q < qb
  echo "error: the cell flips with BL at VDD"
  quit 1
end
destroy all

* LOWER BOUND
alter vbl dc = $vfloor
tran 5p $tend
meas tran q find v(xdut.q) at=$tend
meas tran qb find v(xdut.qb) at=$tend
if q > qb
  echo "error: the cell does not flip with BL at $vfloor V"
  quit 1
end
destroy all

* BISECTION
set low = $vfloor
set high = $top
repeat $steps
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vbl dc = $middle
  tran 5p $tend
  meas tran q find v(xdut.q) at=$tend
  meas tran qb find v(xdut.qb) at=$tend
  if q < qb
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end
let resolution = ($high - $low)*1000
echo "dynamic_trip_v = $low"
echo "dynamic_resolution_mv = $&resolution"
.endc
.end
