Negative bit-line undershoot of one write column, codes 0 to 7
.include $ROOT/spice/col.sp
.include $ROOT/spice/wcol.sp
.include $ROOT/spice/slice.sp
.option method=gear reltol=1e-4 klu
.param trim2=0 trim1=0 trim0=0

* SUPPLY, TRIM AND WRITE REFERENCE
VDD vdd 0 {vdd}
VT2 t2s 0 {trim2*vdd}
RT2 t2s t2 200
VT1 t1s 0 {trim1*vdd}
RT1 t1s t1 200
VT0 t0s 0 {trim0*vdd}
RT0 t0s t0 200
VREF vref 0 0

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

* UNIT CHARGE
* A bench copy of one unit's MIM, charged to VDD, gives the unit value at the corner.
VUNIT units 0 pwl(0 0 0.1n 0 0.2n {vdd})
RUNIT units unit 200
XUNIT unit 0 cap_cmim w=1.3u l=1.3u

* START STATE
* Every cell holds 0, so each one on the written column has its high node on BLB, the side
* that goes negative.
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
save v(x.xw.xb.m0) v(x.xw.xb.m1) v(x.xw.xb.m3) v(vdd) v(x.xw.xb.plate2) v(boost) v(wl15) v(x.xw.nbl) v(x.blb0) v(x.xw.xc.fb4) v(x.xw.xc.x15.q) v(x.xw.xc.x15.qb) i(vunit)
set tend = 9n
set minstep = 1e6

* CODE SWEEP
* The undershoot is taken while the word line is high. Once it falls, the mux is off and the
* bit line floats until precharge, and the falling word and select lines couple it a few tens
* of mV below VSS at every code, which would hide the low codes.
* The operating point holds the .ic states, so every code starts from the same cells. The
* run keeps its mismatch draw through alterparam and reset.
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  set bit2 = "$&bit2"
  set bit1 = "$&bit1"
  set bit0 = "$&bit0"
  alterparam trim2 = $bit2
  alterparam trim1 = $bit1
  alterparam trim0 = $bit0
  if $code = 7
    save v(x.xw.xc.x0.q) v(x.xw.xc.x0.qb) v(x.xw.xc.x1.q) v(x.xw.xc.x1.qb) v(x.xw.xc.x2.q) v(x.xw.xc.x2.qb) v(x.xw.xc.x3.q) v(x.xw.xc.x3.qb)
    save v(x.xw.xc.x4.q) v(x.xw.xc.x4.qb) v(x.xw.xc.x5.q) v(x.xw.xc.x5.qb) v(x.xw.xc.x6.q) v(x.xw.xc.x6.qb) v(x.xw.xc.x7.q) v(x.xw.xc.x7.qb)
    save v(x.xw.xc.x8.q) v(x.xw.xc.x8.qb) v(x.xw.xc.x9.q) v(x.xw.xc.x9.qb) v(x.xw.xc.x10.q) v(x.xw.xc.x10.qb) v(x.xw.xc.x11.q) v(x.xw.xc.x11.qb)
    save v(x.xw.xc.x12.q) v(x.xw.xc.x12.qb) v(x.xw.xc.x13.q) v(x.xw.xc.x13.qb) v(x.xw.xc.x14.q) v(x.xw.xc.x14.qb)
  end
  reset
  tran 100p $tend 0 2n

  meas tran boost_on when v(boost)='vdd/2' rise=1
  meas tran boost_off when v(boost)='vdd/2' fall=1
  meas tran word_off when v(wl15)='vdd/2' fall=1
  meas tran far_min min v(x.xw.xc.fb4) from=boost_on to=word_off
  meas tran q_end find v(x.xw.xc.x15.q) at=$tend
  meas tran qb_end find v(x.xw.xc.x15.qb) at=$tend
  if q_end lt qb_end
    echo "error: the far cell was not written at code $code"
    quit 1
  end
  let far_mv = -1000*far_min
  echo "far_mv_$code = $&far_mv"
  if $code gt 0
    let step = far_mv - $previous
    if step lt $minstep
      set minstep = "$&step"
    end
  end
  set previous = "$&far_mv"
end

* TOP CODE
meas tran near_min min v(x.blb0) from=boost_on to=word_off
meas tran far_off find v(x.xw.xc.fb4) at=boost_off
meas tran supply find v(vdd) at=$tend
meas tran plate_fall when v(x.xw.xb.plate2)='vdd/2' fall=1
meas tran nbl_start max v(x.xw.nbl) from=boost_on to=plate_fall
meas tran nbl_min min v(x.xw.nbl) from=plate_fall to=word_off
meas tran unit_charge integ i(vunit) from=0 to=1n
let top_far = -1000*far_min
let top_near = -1000*near_min
let end_far = -1000*far_off

* Cp from the NBL step as the plates fall at code 7, against seven units of half the bench MIM's
* charge; the cell draining NBL during the plate edge makes it read slightly high.
let unit = -unit_charge/(2*supply)
let cp = 7*unit*(supply/(nbl_start - nbl_min) - 1)*1e15

let flips = 0
meas tran q0 find v(x.xw.xc.x0.q) at=$tend
meas tran qb0 find v(x.xw.xc.x0.qb) at=$tend
let flips = flips + (q0 gt qb0)
meas tran q1 find v(x.xw.xc.x1.q) at=$tend
meas tran qb1 find v(x.xw.xc.x1.qb) at=$tend
let flips = flips + (q1 gt qb1)
meas tran q2 find v(x.xw.xc.x2.q) at=$tend
meas tran qb2 find v(x.xw.xc.x2.qb) at=$tend
let flips = flips + (q2 gt qb2)
meas tran q3 find v(x.xw.xc.x3.q) at=$tend
meas tran qb3 find v(x.xw.xc.x3.qb) at=$tend
let flips = flips + (q3 gt qb3)
meas tran q4 find v(x.xw.xc.x4.q) at=$tend
meas tran qb4 find v(x.xw.xc.x4.qb) at=$tend
let flips = flips + (q4 gt qb4)
meas tran q5 find v(x.xw.xc.x5.q) at=$tend
meas tran qb5 find v(x.xw.xc.x5.qb) at=$tend
let flips = flips + (q5 gt qb5)
meas tran q6 find v(x.xw.xc.x6.q) at=$tend
meas tran qb6 find v(x.xw.xc.x6.qb) at=$tend
let flips = flips + (q6 gt qb6)
meas tran q7 find v(x.xw.xc.x7.q) at=$tend
meas tran qb7 find v(x.xw.xc.x7.qb) at=$tend
let flips = flips + (q7 gt qb7)
meas tran q8 find v(x.xw.xc.x8.q) at=$tend
meas tran qb8 find v(x.xw.xc.x8.qb) at=$tend
let flips = flips + (q8 gt qb8)
meas tran q9 find v(x.xw.xc.x9.q) at=$tend
meas tran qb9 find v(x.xw.xc.x9.qb) at=$tend
let flips = flips + (q9 gt qb9)
meas tran q10 find v(x.xw.xc.x10.q) at=$tend
meas tran qb10 find v(x.xw.xc.x10.qb) at=$tend
let flips = flips + (q10 gt qb10)
meas tran q11 find v(x.xw.xc.x11.q) at=$tend
meas tran qb11 find v(x.xw.xc.x11.qb) at=$tend
let flips = flips + (q11 gt qb11)
meas tran q12 find v(x.xw.xc.x12.q) at=$tend
meas tran qb12 find v(x.xw.xc.x12.qb) at=$tend
let flips = flips + (q12 gt qb12)
meas tran q13 find v(x.xw.xc.x13.q) at=$tend
meas tran qb13 find v(x.xw.xc.x13.qb) at=$tend
let flips = flips + (q13 gt qb13)
meas tran q14 find v(x.xw.xc.x14.q) at=$tend
meas tran qb14 find v(x.xw.xc.x14.qb) at=$tend
let flips = flips + (q14 gt qb14)

echo "top_far_mv = $&top_far"
echo "top_near_mv = $&top_near"
echo "min_step_mv = $minstep"
echo "unselected_flips = $&flips"
echo "end_mv = $&end_far"
echo "cp_ff = $&cp"

* BANK MIDPOINTS
meas tran mid_one min v(x.xw.xb.m0) from=boost_on to=$tend
meas tran mid_two min v(x.xw.xb.m1) from=boost_on to=$tend
meas tran mid_four min v(x.xw.xb.m3) from=boost_on to=$tend
let mid_min = mid_one
if mid_two lt mid_min
  let mid_min = mid_two
end
if mid_four lt mid_min
  let mid_min = mid_four
end
let mid_mv = 1000*mid_min
echo "mid_min_mv = $&mid_mv"
rusage time
.endc
.end
