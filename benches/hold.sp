Hold time of an input latch against CLK
.option method=gear reltol=1e-4 klu
.param move=0.1n clk_edge=300p d_old=1

* SOURCES
* CLK rises through 50% at 2 ns with a clk_edge ramp; D moves from d_old to the other level at
* 2 ns plus move with a 100 ps ramp, and both come through 200 ohm. The latch passes the old D
* while CLK is low.
VDD vdd 0 {vdd}
VCLK clks 0 pwl(0 0 {2n-clk_edge/2} 0 {2n+clk_edge/2} {vdd})
RCLK clks clk 200
VD ds 0 pwl(0 {d_old*vdd} {1.95n+move} {d_old*vdd} {2.05n+move} {(1-d_old)*vdd})
RD ds d 200
VHIGH high 0 {vdd}
RCEN high cen 200
VLOW low 0 0
RWEN low wen 200

* CONTROL AND ONE LATCH
* LOPEN and LOPENB carry ten more latches (0.9 and 0.4 fF each) and 8 fF of wire each.
XC clk cen wen preb wlen csen we boost sae lopen lopenb vdd 0 ctrl
XL lopen lopenb d q vdd 0 inlatch
XLOAD lopen lopenb dl ql vdd 0 inlatch
CLOPEN lopen 0 17f
CLOPENB lopenb 0 12f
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
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0 v(xl.x)={d_old*vdd} v(xl.y)={(1-d_old)*vdd}

.control
set num_threads=1
save v(clk) v(d) v(q) v(lopen) v(lopenb)
set steps = 11

* BISECTION
* D falls, then rises. A move that the latch still takes shows as Q at the new level at the end;
* the hold time is the latest move that the latch still takes.
foreach old 1 0
  alterparam d_old = $old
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
    let taken = q_end lt supply/2
    if $old = 0
      let taken = q_end gt supply/2
    end
    if taken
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
  set hold$old = $early
  let resolution = $late - $early
end

* RESULTS
echo "hold_fall_ns = $hold1"
echo "hold_rise_ns = $hold0"
let hold = max($hold1, $hold0)
echo "hold_ns = $&hold"
echo "resolution_ns = $&resolution"
.endc
.end
