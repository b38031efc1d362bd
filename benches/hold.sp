Hold time of an input latch against CLK
.option method=gear reltol=1e-4 klu
.param move=0.1n

* SOURCES
* CLK rises at 2 ns with a 100 ps edge; D falls from VDD to 0 at 2 ns plus move, also with a
* 100 ps edge, and both come through 200 ohm. The latch passes the old D while CLK is low.
VDD vdd 0 {vdd}
VCLK clks 0 pwl(0 0 1.95n 0 2.05n {vdd})
RCLK clks clk 200
VD ds 0 pwl(0 {vdd} {1.95n+move} {vdd} {2.05n+move} 0)
RD ds d 200
VHIGH high 0 {vdd}
RCEN high cen 200
VLOW low 0 0
RWEN low wen 200

* CONTROL AND ONE LATCH
* LOPEN carries ten more latches at 1.7 fF each and its 8 fF wire.
XC clk cen wen preb wlen csen we boost sae lopen vdd 0 ctrl
XL lopen d q vdd 0 inlatch
XLOAD lopen dl ql vdd 0 inlatch
CLOPEN lopen 0 25f
CQ q 0 5f
CQL ql 0 5f
CD d 0 2f
CDL dl 0 2f
VDL dls 0 0
RDL dls dl 200
CPREB preb 0 41.7f
CWLEN wlen 0 8f
CCSEN csen 0 8f
CWE we 0 19.4f
CBOOST boost 0 17f
CSAE sae 0 31.4f
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0 v(xl.x)={vdd} v(xl.y)=0

.control
set num_threads=1
save v(clk) v(d) v(q) v(lopen)
set steps = 11

* BISECTION
* A move that the latch still takes shows as Q low at the end; the hold time is the latest move
* that the latch still takes.
set early = -0.3
set late = 2.0
repeat $steps
  let middle = ($early + $late)/2
  set middle = "$&middle"
  alterparam move = $middle*1e-9
  reset
  tran 10p 4n 0 20p
  meas tran supply find v(clk) at=4n
  meas tran q_end find v(q) at=4n
  if q_end lt supply/2
    set early = $middle
  else
    set late = $middle
  end
end
if $early = -0.3
  echo "error: the latch did not take D moving 0.3 ns before CLK"
  quit 1
end
if $late = 2.0
  echo "error: the latch took D moving 2 ns after CLK"
  quit 1
end
let hold = $early
let resolution = $late - $early
echo "hold_ns = $&hold"
echo "resolution_ns = $&resolution"
.endc
.end
