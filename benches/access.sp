Read access of the far cell through one slice with full row and column decode
.option method=gear reltol=1e-4 klu
.param data=1
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/col.sp
.include $ROOT/spice/wcol.sp
.include $ROOT/spice/slice.sp

* SOURCES
* The first access reads row 14, which holds the opposite value, so Q starts opposite to the
* read of row 15 at 25 ns. The first edge waits 5 ns for the power-up pulse of the timing chain to
* end, since ctrl ignores a clock edge while DONE is high. Every input comes through 200 ohm and
* the latch-output wire of the macro.
VDD vdd 0 {vdd}
VCLK clksource 0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
VRA0 ra0source 0 pwl(0 0 15n 0 15.1n {vdd})
RCLK clksource clk 200
VHIGH high 0 {vdd}
VLOW low 0 0
RCEN high cen 200
RWEN low wen 200
RRA3 high ra3 200
RRA2 high ra2 200
RRA1 high ra1 200
RRA0 ra0source ra0 200
RCA1 low ca1 200
RCA0 low ca0 200
RD low d 200
VT2 t2 0 {trim2*vdd}
VT1 t1 0 {trim1*vdd}
VT0 t0 0 {trim0*vdd}
CCEN cen 0 5f
CWEN wen 0 5f
CRA3 ra3 0 5f
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CRA0 ra0 0 5f
CCA1 ca1 0 5f
CCA0 ca0 0 5f
CD d 0 5f

* READ PATH
XCT clk cen wen preb wlen csen we boost sae lopen vdd 0 ctrl
XRD ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
XCD ca1 ca0 csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec
XS wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d we boost t0 t1 t2 0 sae q vdd 0 slice
CQ q 0 10f

* OTHER THREE SLICES
* Gate charge per unit from a 100 ps ramp at typical: 0.39 fF a cell on its word line, 7.8 fF an
* SAE input, 9.4 fF of precharge gates a slice, 1.5 and 1.7 fF a mux leg on SEL and SELB, 3.8 fF a
* write driver on WE and 3.0 fF a write column on BOOST. Each capacitor adds the wire of the macro.
CWL0 wl0 0 11.7f
CWL1 wl1 0 11.7f
CWL2 wl2 0 11.7f
CWL3 wl3 0 11.7f
CWL4 wl4 0 11.7f
CWL5 wl5 0 11.7f
CWL6 wl6 0 11.7f
CWL7 wl7 0 11.7f
CWL8 wl8 0 11.7f
CWL9 wl9 0 11.7f
CWL10 wl10 0 11.7f
CWL11 wl11 0 11.7f
CWL12 wl12 0 11.7f
CWL13 wl13 0 11.7f
CWL14 wl14 0 11.7f
CWL15 wl15 0 11.7f
CSAE sae 0 31.5f
CPREB preb 0 36.3f
CWE we 0 19.5f
CBOOST boost 0 17f
CLOPEN lopen 0 8f
CSEL0 sel0 0 12.4f
CSEL1 sel1 0 12.4f
CSEL2 sel2 0 12.4f
CSEL3 sel3 0 12.4f
CSELB0 selb0 0 13.1f
CSELB1 selb1 0 13.1f
CSELB2 selb2 0 13.1f
CSELB3 selb3 0 13.1f

* INITIAL STATE
* The far cell of way 0 holds data and every other cell of the slice the opposite.
.ic v(xct.act)=0 v(xct.s1)={vdd} v(xct.m2)={vdd} v(xct.m1)=0
.ic v(xs.xw.xc.x0.q)={(1-data)*vdd} v(xs.xw.xc.x0.qb)={data*vdd} v(xs.xw.xc.x1.q)={(1-data)*vdd} v(xs.xw.xc.x1.qb)={data*vdd} v(xs.xw.xc.x2.q)={(1-data)*vdd} v(xs.xw.xc.x2.qb)={data*vdd} v(xs.xw.xc.x3.q)={(1-data)*vdd} v(xs.xw.xc.x3.qb)={data*vdd}
.ic v(xs.xw.xc.x4.q)={(1-data)*vdd} v(xs.xw.xc.x4.qb)={data*vdd} v(xs.xw.xc.x5.q)={(1-data)*vdd} v(xs.xw.xc.x5.qb)={data*vdd} v(xs.xw.xc.x6.q)={(1-data)*vdd} v(xs.xw.xc.x6.qb)={data*vdd} v(xs.xw.xc.x7.q)={(1-data)*vdd} v(xs.xw.xc.x7.qb)={data*vdd}
.ic v(xs.xw.xc.x8.q)={(1-data)*vdd} v(xs.xw.xc.x8.qb)={data*vdd} v(xs.xw.xc.x9.q)={(1-data)*vdd} v(xs.xw.xc.x9.qb)={data*vdd} v(xs.xw.xc.x10.q)={(1-data)*vdd} v(xs.xw.xc.x10.qb)={data*vdd} v(xs.xw.xc.x11.q)={(1-data)*vdd} v(xs.xw.xc.x11.qb)={data*vdd}
.ic v(xs.xw.xc.x12.q)={(1-data)*vdd} v(xs.xw.xc.x12.qb)={data*vdd} v(xs.xw.xc.x13.q)={(1-data)*vdd} v(xs.xw.xc.x13.qb)={data*vdd} v(xs.xw.xc.x14.q)={(1-data)*vdd} v(xs.xw.xc.x14.qb)={data*vdd} v(xs.xw.xc.x15.q)={data*vdd} v(xs.xw.xc.x15.qb)={(1-data)*vdd}
.ic v(xs.xc1.x0.q)={(1-data)*vdd} v(xs.xc1.x0.qb)={data*vdd} v(xs.xc1.x1.q)={(1-data)*vdd} v(xs.xc1.x1.qb)={data*vdd} v(xs.xc1.x2.q)={(1-data)*vdd} v(xs.xc1.x2.qb)={data*vdd} v(xs.xc1.x3.q)={(1-data)*vdd} v(xs.xc1.x3.qb)={data*vdd}
.ic v(xs.xc1.x4.q)={(1-data)*vdd} v(xs.xc1.x4.qb)={data*vdd} v(xs.xc1.x5.q)={(1-data)*vdd} v(xs.xc1.x5.qb)={data*vdd} v(xs.xc1.x6.q)={(1-data)*vdd} v(xs.xc1.x6.qb)={data*vdd} v(xs.xc1.x7.q)={(1-data)*vdd} v(xs.xc1.x7.qb)={data*vdd}
.ic v(xs.xc1.x8.q)={(1-data)*vdd} v(xs.xc1.x8.qb)={data*vdd} v(xs.xc1.x9.q)={(1-data)*vdd} v(xs.xc1.x9.qb)={data*vdd} v(xs.xc1.x10.q)={(1-data)*vdd} v(xs.xc1.x10.qb)={data*vdd} v(xs.xc1.x11.q)={(1-data)*vdd} v(xs.xc1.x11.qb)={data*vdd}
.ic v(xs.xc1.x12.q)={(1-data)*vdd} v(xs.xc1.x12.qb)={data*vdd} v(xs.xc1.x13.q)={(1-data)*vdd} v(xs.xc1.x13.qb)={data*vdd} v(xs.xc1.x14.q)={(1-data)*vdd} v(xs.xc1.x14.qb)={data*vdd} v(xs.xc1.x15.q)={(1-data)*vdd} v(xs.xc1.x15.qb)={data*vdd}
.ic v(xs.xc2.x0.q)={(1-data)*vdd} v(xs.xc2.x0.qb)={data*vdd} v(xs.xc2.x1.q)={(1-data)*vdd} v(xs.xc2.x1.qb)={data*vdd} v(xs.xc2.x2.q)={(1-data)*vdd} v(xs.xc2.x2.qb)={data*vdd} v(xs.xc2.x3.q)={(1-data)*vdd} v(xs.xc2.x3.qb)={data*vdd}
.ic v(xs.xc2.x4.q)={(1-data)*vdd} v(xs.xc2.x4.qb)={data*vdd} v(xs.xc2.x5.q)={(1-data)*vdd} v(xs.xc2.x5.qb)={data*vdd} v(xs.xc2.x6.q)={(1-data)*vdd} v(xs.xc2.x6.qb)={data*vdd} v(xs.xc2.x7.q)={(1-data)*vdd} v(xs.xc2.x7.qb)={data*vdd}
.ic v(xs.xc2.x8.q)={(1-data)*vdd} v(xs.xc2.x8.qb)={data*vdd} v(xs.xc2.x9.q)={(1-data)*vdd} v(xs.xc2.x9.qb)={data*vdd} v(xs.xc2.x10.q)={(1-data)*vdd} v(xs.xc2.x10.qb)={data*vdd} v(xs.xc2.x11.q)={(1-data)*vdd} v(xs.xc2.x11.qb)={data*vdd}
.ic v(xs.xc2.x12.q)={(1-data)*vdd} v(xs.xc2.x12.qb)={data*vdd} v(xs.xc2.x13.q)={(1-data)*vdd} v(xs.xc2.x13.qb)={data*vdd} v(xs.xc2.x14.q)={(1-data)*vdd} v(xs.xc2.x14.qb)={data*vdd} v(xs.xc2.x15.q)={(1-data)*vdd} v(xs.xc2.x15.qb)={data*vdd}
.ic v(xs.xc3.x0.q)={(1-data)*vdd} v(xs.xc3.x0.qb)={data*vdd} v(xs.xc3.x1.q)={(1-data)*vdd} v(xs.xc3.x1.qb)={data*vdd} v(xs.xc3.x2.q)={(1-data)*vdd} v(xs.xc3.x2.qb)={data*vdd} v(xs.xc3.x3.q)={(1-data)*vdd} v(xs.xc3.x3.qb)={data*vdd}
.ic v(xs.xc3.x4.q)={(1-data)*vdd} v(xs.xc3.x4.qb)={data*vdd} v(xs.xc3.x5.q)={(1-data)*vdd} v(xs.xc3.x5.qb)={data*vdd} v(xs.xc3.x6.q)={(1-data)*vdd} v(xs.xc3.x6.qb)={data*vdd} v(xs.xc3.x7.q)={(1-data)*vdd} v(xs.xc3.x7.qb)={data*vdd}
.ic v(xs.xc3.x8.q)={(1-data)*vdd} v(xs.xc3.x8.qb)={data*vdd} v(xs.xc3.x9.q)={(1-data)*vdd} v(xs.xc3.x9.qb)={data*vdd} v(xs.xc3.x10.q)={(1-data)*vdd} v(xs.xc3.x10.qb)={data*vdd} v(xs.xc3.x11.q)={(1-data)*vdd} v(xs.xc3.x11.qb)={data*vdd}
.ic v(xs.xc3.x12.q)={(1-data)*vdd} v(xs.xc3.x12.qb)={data*vdd} v(xs.xc3.x13.q)={(1-data)*vdd} v(xs.xc3.x13.qb)={data*vdd} v(xs.xc3.x14.q)={(1-data)*vdd} v(xs.xc3.x14.qb)={data*vdd} v(xs.xc3.x15.q)={(1-data)*vdd} v(xs.xc3.x15.qb)={data*vdd}

.control
set num_threads=1
save clk wl15 wl14 sae q preb xs.dl xs.dlb xs.xw.xc.x15.q xs.xw.xc.x14.q xs.xw.xc.f4 xs.xw.xc.fb4
let supply = @vdd[dc]
let half = supply / 2
let errors = 0
let polarity = 1
while polarity ge 0
  alterparam data = $&polarity
  reset
  tran 100p 37n 0 2n uic
  meas tran twl when v(wl15)=$&half rise=1 td=23n
  meas tran tsae when v(sae)=$&half rise=1 td=23n
  meas tran tq when v(q)=$&half cross=1 td=23n
  meas tran dlsae find v(xs.dl) when v(sae)=$&half rise=1 td=23n
  meas tran dlbsae find v(xs.dlb) when v(sae)=$&half rise=1 td=23n
  meas tran qstart find v(q) at=25n
  meas tran qend find v(q) at=37n
  meas tran farstart find v(xs.xw.xc.x15.q) at=25n
  meas tran farend find v(xs.xw.xc.x15.q) at=37n
  meas tran nearend find v(xs.xw.xc.x14.q) at=37n
  let readtime = (tq - twl) * 1e9
  let saetime = (tsae - twl) * 1e9
  let split = (dlsae - dlbsae) * (2 * polarity - 1) * 1000
  let want = polarity * supply
  let other = supply - want
  let qright = abs(qstart - other) lt 0.1 * supply & abs(qend - want) lt 0.1 * supply
  let cellright = abs(farstart - want) lt 0.1 * supply & abs(farend - want) lt 0.1 * supply & abs(nearend - other) lt 0.1 * supply
  set readtext = "$&readtime"
  set saetext = "$&saetime"
  set splittext = "$&split"
  set qtext = "$&qright"
  set celltext = "$&cellright"
  setplot const
  destroy all
  let readtime = $readtext
  let saetime = $saetext
  let split = $splittext
  if $qtext = 0
    echo "error: Q did not go from the opposite value to $&polarity"
    let errors = errors + 1
  end
  if $celltext = 0
    echo "error: rows 14 and 15 did not hold their values through the reads of $&polarity"
    let errors = errors + 1
  end
  if polarity = 1
    let readone = readtime
    let saeone = saetime
    let splitone = split
  else
    let readzero = readtime
    let saezero = saetime
    let splitzero = split
  end
  let polarity = polarity - 1
end

* FIGURES
* The split is signed in the direction of the read, so a wrong-way split reads negative.
let readworst = readone
if readzero gt readone
  let readworst = readzero
end
let splitworst = splitone
if splitzero lt splitone
  let splitworst = splitzero
end
echo "read_one_ns = $&readone"
echo "read_zero_ns = $&readzero"
echo "split_one_mv = $&splitone"
echo "split_zero_mv = $&splitzero"
echo "sae_ns = $&saeone"
echo "read_errors = $&errors"
echo "split_mv = $&splitworst"
if errors = 0
  echo "read_ns = $&readworst"
end
.endc
.end
