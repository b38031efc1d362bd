Write margin of the far cell against a raised write reference, production code
.include $ROOT/spice/col.sp
.include $ROOT/spice/wcol.sp
.include $ROOT/spice/slice.sp
.include $ROOT/benches/trim_code.inc
.option method=gear reltol=1e-4 klu
.param vref=0

* SUPPLY, TRIM AND WRITE REFERENCE
VDD vdd 0 {vdd}
VT2 t2s 0 {trim2*vdd}
RT2 t2s t2 200
VT1 t1s 0 {trim1*vdd}
RT1 t1s t1 200
VT0 t0s 0 {trim0*vdd}
RT0 t0s t0 200
VREF vref 0 {vref}

* CLOCK AND INPUTS
* One rising edge at 0.5 ns starts a write of 1 to row 15, way 0. CLK then stays high, since
* the access is self-timed.
VCLK clks 0 pwl(0 0 0.5n 0 0.6n {vdd})
RCLK clks clk 200
VCEN cens 0 {vdd}
RCEN cens cen 200
VWEN wens 0 {vdd}
RWEN wens wen 200
VRA ras 0 {vdd}
RRA ras ra 200
VCA cas 0 0
RCA cas ca 200
VD ds 0 {vdd}
RD ds d 200

* CONTROL, DECODE AND SLICE
XC clk cen wen preb wlen csen we boost sae lopen vdd 0 ctrl
XR ra ra ra ra wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
XD ca ca csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec
X wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 d we boost t0 t1 t2 vref sae q vdd 0 slice

* LOADS
* The macro's control wires, and three more slices on every word, select and control line.
CQ q 0 10f
CWL0 wl0 0 15f
CWL1 wl1 0 15f
CWL2 wl2 0 15f
CWL3 wl3 0 15f
CWL4 wl4 0 15f
CWL5 wl5 0 15f
CWL6 wl6 0 15f
CWL7 wl7 0 15f
CWL8 wl8 0 15f
CWL9 wl9 0 15f
CWL10 wl10 0 15f
CWL11 wl11 0 15f
CWL12 wl12 0 15f
CWL13 wl13 0 15f
CWL14 wl14 0 15f
CWL15 wl15 0 15f
CPREB preb 0 40f
CWE we 0 15f
CBOOST boost 0 12f
CSAE sae 0 25f
CSEL0 sel0 0 13f
CSELB0 selb0 0 13f
CSEL1 sel1 0 13f
CSELB1 selb1 0 13f
CSEL2 sel2 0 13f
CSELB2 selb2 0 13f
CSEL3 sel3 0 13f
CSELB3 selb3 0 13f

* START STATE
* The far cell holds 0 and is written to 1.
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0
.ic v(x.xw.xc.x0.q)=0 v(x.xw.xc.x0.qb)={vdd} v(x.xw.xc.x1.q)=0 v(x.xw.xc.x1.qb)={vdd} v(x.xw.xc.x2.q)=0 v(x.xw.xc.x2.qb)={vdd} v(x.xw.xc.x3.q)=0 v(x.xw.xc.x3.qb)={vdd}
.ic v(x.xw.xc.x4.q)=0 v(x.xw.xc.x4.qb)={vdd} v(x.xw.xc.x5.q)=0 v(x.xw.xc.x5.qb)={vdd} v(x.xw.xc.x6.q)=0 v(x.xw.xc.x6.qb)={vdd} v(x.xw.xc.x7.q)=0 v(x.xw.xc.x7.qb)={vdd}
.ic v(x.xw.xc.x8.q)=0 v(x.xw.xc.x8.qb)={vdd} v(x.xw.xc.x9.q)=0 v(x.xw.xc.x9.qb)={vdd} v(x.xw.xc.x10.q)=0 v(x.xw.xc.x10.qb)={vdd} v(x.xw.xc.x11.q)=0 v(x.xw.xc.x11.qb)={vdd}
.ic v(x.xw.xc.x12.q)=0 v(x.xw.xc.x12.qb)={vdd} v(x.xw.xc.x13.q)=0 v(x.xw.xc.x13.qb)={vdd} v(x.xw.xc.x14.q)=0 v(x.xw.xc.x14.qb)={vdd} v(x.xw.xc.x15.q)=0 v(x.xw.xc.x15.qb)={vdd}
.ic v(x.xc1.x0.q)=0 v(x.xc1.x0.qb)={vdd} v(x.xc1.x1.q)=0 v(x.xc1.x1.qb)={vdd} v(x.xc1.x2.q)=0 v(x.xc1.x2.qb)={vdd} v(x.xc1.x3.q)=0 v(x.xc1.x3.qb)={vdd}
.ic v(x.xc1.x4.q)=0 v(x.xc1.x4.qb)={vdd} v(x.xc1.x5.q)=0 v(x.xc1.x5.qb)={vdd} v(x.xc1.x6.q)=0 v(x.xc1.x6.qb)={vdd} v(x.xc1.x7.q)=0 v(x.xc1.x7.qb)={vdd}
.ic v(x.xc1.x8.q)=0 v(x.xc1.x8.qb)={vdd} v(x.xc1.x9.q)=0 v(x.xc1.x9.qb)={vdd} v(x.xc1.x10.q)=0 v(x.xc1.x10.qb)={vdd} v(x.xc1.x11.q)=0 v(x.xc1.x11.qb)={vdd}
.ic v(x.xc1.x12.q)=0 v(x.xc1.x12.qb)={vdd} v(x.xc1.x13.q)=0 v(x.xc1.x13.qb)={vdd} v(x.xc1.x14.q)=0 v(x.xc1.x14.qb)={vdd} v(x.xc1.x15.q)=0 v(x.xc1.x15.qb)={vdd}
.ic v(x.xc2.x0.q)=0 v(x.xc2.x0.qb)={vdd} v(x.xc2.x1.q)=0 v(x.xc2.x1.qb)={vdd} v(x.xc2.x2.q)=0 v(x.xc2.x2.qb)={vdd} v(x.xc2.x3.q)=0 v(x.xc2.x3.qb)={vdd}
.ic v(x.xc2.x4.q)=0 v(x.xc2.x4.qb)={vdd} v(x.xc2.x5.q)=0 v(x.xc2.x5.qb)={vdd} v(x.xc2.x6.q)=0 v(x.xc2.x6.qb)={vdd} v(x.xc2.x7.q)=0 v(x.xc2.x7.qb)={vdd}
.ic v(x.xc2.x8.q)=0 v(x.xc2.x8.qb)={vdd} v(x.xc2.x9.q)=0 v(x.xc2.x9.qb)={vdd} v(x.xc2.x10.q)=0 v(x.xc2.x10.qb)={vdd} v(x.xc2.x11.q)=0 v(x.xc2.x11.qb)={vdd}
.ic v(x.xc2.x12.q)=0 v(x.xc2.x12.qb)={vdd} v(x.xc2.x13.q)=0 v(x.xc2.x13.qb)={vdd} v(x.xc2.x14.q)=0 v(x.xc2.x14.qb)={vdd} v(x.xc2.x15.q)=0 v(x.xc2.x15.qb)={vdd}
.ic v(x.xc3.x0.q)=0 v(x.xc3.x0.qb)={vdd} v(x.xc3.x1.q)=0 v(x.xc3.x1.qb)={vdd} v(x.xc3.x2.q)=0 v(x.xc3.x2.qb)={vdd} v(x.xc3.x3.q)=0 v(x.xc3.x3.qb)={vdd}
.ic v(x.xc3.x4.q)=0 v(x.xc3.x4.qb)={vdd} v(x.xc3.x5.q)=0 v(x.xc3.x5.qb)={vdd} v(x.xc3.x6.q)=0 v(x.xc3.x6.qb)={vdd} v(x.xc3.x7.q)=0 v(x.xc3.x7.qb)={vdd}
.ic v(x.xc3.x8.q)=0 v(x.xc3.x8.qb)={vdd} v(x.xc3.x9.q)=0 v(x.xc3.x9.qb)={vdd} v(x.xc3.x10.q)=0 v(x.xc3.x10.qb)={vdd} v(x.xc3.x11.q)=0 v(x.xc3.x11.qb)={vdd}
.ic v(x.xc3.x12.q)=0 v(x.xc3.x12.qb)={vdd} v(x.xc3.x13.q)=0 v(x.xc3.x13.qb)={vdd} v(x.xc3.x14.q)=0 v(x.xc3.x14.qb)={vdd} v(x.xc3.x15.q)=0 v(x.xc3.x15.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(x.xw.xc.x15.q) v(x.xw.xc.x15.qb)
set tend = 8n
set steps = 8

* BISECTION
* The write low moves up with VREF, through the clamp and the pull-down alike. A write
* counts when the far cell has flipped by the end of the run, well after precharge returns.
set low = -0.16
set high = 0.64
repeat $steps
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vref = $middle
  reset
  tran 100p $tend 0 2n
  meas tran supply find v(vdd) at=$tend
  meas tran q_end find v(x.xw.xc.x15.q) at=$tend
  meas tran qb_end find v(x.xw.xc.x15.qb) at=$tend
  if q_end - qb_end gt supply/2
    set low = $middle
  else
    set high = $middle
  end
end

if $low = -0.16
  echo "error: the far cell was not written at any VREF"
  quit 1
end
if $high = 0.64
  echo "error: the far cell was written at every VREF"
  quit 1
end
let margin = 1000*$low
let resolution = 1000*($high - $low)
echo "margin_mv = $&margin"
echo "resolution_mv = $&resolution"
rusage time
.endc
.end
