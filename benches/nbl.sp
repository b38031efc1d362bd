Negative bit-line undershoot of one write column, codes 0 to 7
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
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
.include $ROOT/benches/write_far.inc

* WRITE COLUMN
.param far_q=0 rest_q=0
.include $ROOT/benches/wcolumn.inc

* UNIT CHARGE
* A bench copy of one unit's MIM, charged to VDD, gives the unit value at the corner.
VUNIT units 0 pwl(0 0 0.1n 0 0.2n {vdd})
RUNIT units unit 200
XUNIT unit 0 cap_cmim w=1.5u l=1.5u

.control
set num_threads=1
save v(xw.xb_m0) v(vdd) v(xw.xb_plate0) v(xw.xb_plate1) v(xw.xb_plate2) v(xw.xd_early) v(xw.xd_clg) v(boost) v(wl15)
save v(xw.nbl) v(blb) v(dlb) v(xw.xc_x15_q) v(xw.xc_x15_qb) i(vunit)
set tend = 9n
set minstep = 1e6

* CODE SWEEP
* The undershoot is taken from BOOST rising to the clamp's gate rising again, the pulse of the
* boost itself. At code 0 the clamp never opens, so EARLY, which closes it, ends the window. Later
* on, the falling word and select lines couple the floating bit line a few tens of mV below VSS
* at every code, which would hide the low codes.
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
    save v(xw.xc_x0_q) v(xw.xc_x0_qb) v(xw.xc_x1_q) v(xw.xc_x1_qb) v(xw.xc_x2_q) v(xw.xc_x2_qb) v(xw.xc_x3_q) v(xw.xc_x3_qb)
    save v(xw.xc_x4_q) v(xw.xc_x4_qb) v(xw.xc_x5_q) v(xw.xc_x5_qb) v(xw.xc_x6_q) v(xw.xc_x6_qb) v(xw.xc_x7_q) v(xw.xc_x7_qb)
    save v(xw.xc_x8_q) v(xw.xc_x8_qb) v(xw.xc_x9_q) v(xw.xc_x9_qb) v(xw.xc_x10_q) v(xw.xc_x10_qb) v(xw.xc_x11_q) v(xw.xc_x11_qb)
    save v(xw.xc_x12_q) v(xw.xc_x12_qb) v(xw.xc_x13_q) v(xw.xc_x13_qb) v(xw.xc_x14_q) v(xw.xc_x14_qb)
  end
  reset
  tran 100p $tend 0 2n

  meas tran boost_on when v(boost)='vdd/2' rise=1
  meas tran boost_off when v(boost)='vdd/2' fall=1
  meas tran word_off when v(wl15)='vdd/2' fall=1
  if $code = 0
    meas tran reclamp when v(xw.xd_early)='vdd/2' fall=1
  else
    meas tran reclamp when v(xw.xd_clg)='vdd/2' rise=1
  end
  meas tran far_min min v(blb) from=boost_on to=reclamp
  meas tran q_end find v(xw.xc_x15_q) at=$tend
  meas tran qb_end find v(xw.xc_x15_qb) at=$tend
  if q_end lt qb_end
    echo "error: the far cell was not written at code $code"
    quit 1
  end
  let far_mv = -1000*far_min
  echo "far_mv_$code = $&far_mv"
  if $code = 0
    set first = "$&far_mv"
  else
    let step = far_mv - $previous
    if step lt $minstep
      set minstep = "$&step"
    end
  end
  set previous = "$&far_mv"
end

* TOP CODE
meas tran near_min min v(blb) from=boost_on to=reclamp
meas tran nbl_deep min v(xw.nbl) from=boost_on to=$tend
meas tran dlb_deep min v(dlb) from=boost_on to=$tend
meas tran far_off find v(blb) at=boost_off
meas tran supply find v(vdd) at=$tend
meas tran plate_fall when v(xw.xb_plate2)='vdd/2' fall=1
meas tran plate_one when v(xw.xb_plate0)='vdd/2' fall=1
meas tran nbl_start max v(xw.nbl) from=boost_on to=plate_fall
meas tran nbl_min min v(xw.nbl) from=plate_fall to=word_off
meas tran unit_charge integ i(vunit) from=0 to=1n
meas tran nbl_after max v(xw.nbl) from=boost_off to=$tend
let top_far = -1000*far_min
let top_near = -1000*near_min
let end_far = -1000*far_off

* Cp from the NBL step as the plates fall at code 7, against seven units of half the bench MIM's
* charge; the cell draining NBL during the plate edge makes it read slightly high.
let unit = -unit_charge/(2*supply)
let cp = 7*unit*(supply/(nbl_start - nbl_min) - 1)*1e15

let flips = 0
meas tran q0 find v(xw.xc_x0_q) at=$tend
meas tran qb0 find v(xw.xc_x0_qb) at=$tend
let flips = flips + (q0 gt qb0)
meas tran q1 find v(xw.xc_x1_q) at=$tend
meas tran qb1 find v(xw.xc_x1_qb) at=$tend
let flips = flips + (q1 gt qb1)
meas tran q2 find v(xw.xc_x2_q) at=$tend
meas tran qb2 find v(xw.xc_x2_qb) at=$tend
let flips = flips + (q2 gt qb2)
meas tran q3 find v(xw.xc_x3_q) at=$tend
meas tran qb3 find v(xw.xc_x3_qb) at=$tend
let flips = flips + (q3 gt qb3)
meas tran q4 find v(xw.xc_x4_q) at=$tend
meas tran qb4 find v(xw.xc_x4_qb) at=$tend
let flips = flips + (q4 gt qb4)
meas tran q5 find v(xw.xc_x5_q) at=$tend
meas tran qb5 find v(xw.xc_x5_qb) at=$tend
let flips = flips + (q5 gt qb5)
meas tran q6 find v(xw.xc_x6_q) at=$tend
meas tran qb6 find v(xw.xc_x6_qb) at=$tend
let flips = flips + (q6 gt qb6)
meas tran q7 find v(xw.xc_x7_q) at=$tend
meas tran qb7 find v(xw.xc_x7_qb) at=$tend
let flips = flips + (q7 gt qb7)
meas tran q8 find v(xw.xc_x8_q) at=$tend
meas tran qb8 find v(xw.xc_x8_qb) at=$tend
let flips = flips + (q8 gt qb8)
meas tran q9 find v(xw.xc_x9_q) at=$tend
meas tran qb9 find v(xw.xc_x9_qb) at=$tend
let flips = flips + (q9 gt qb9)
meas tran q10 find v(xw.xc_x10_q) at=$tend
meas tran qb10 find v(xw.xc_x10_qb) at=$tend
let flips = flips + (q10 gt qb10)
meas tran q11 find v(xw.xc_x11_q) at=$tend
meas tran qb11 find v(xw.xc_x11_qb) at=$tend
let flips = flips + (q11 gt qb11)
meas tran q12 find v(xw.xc_x12_q) at=$tend
meas tran qb12 find v(xw.xc_x12_qb) at=$tend
let flips = flips + (q12 gt qb12)
meas tran q13 find v(xw.xc_x13_q) at=$tend
meas tran qb13 find v(xw.xc_x13_qb) at=$tend
let flips = flips + (q13 gt qb13)
meas tran q14 find v(xw.xc_x14_q) at=$tend
meas tran qb14 find v(xw.xc_x14_qb) at=$tend
let flips = flips + (q14 gt qb14)

* STEP EVENNESS
let mean_step = (top_far - $first)/7
let step_ratio = $minstep/mean_step

* DEPTH AND RECLAMP AT CODE 7
let nbl_mv = -1000*nbl_deep
let dlb_mv = -1000*dlb_deep
let gap_ps = 1e12*(reclamp - plate_one)

echo "top_far_mv = $&top_far"
echo "top_near_mv = $&top_near"
echo "min_step_mv = $minstep"
echo "mean_step_mv = $&mean_step"
echo "step_ratio = $&step_ratio"
echo "nbl_mv = $&nbl_mv"
echo "dlb_mv = $&dlb_mv"
echo "reclamp_gap_ps = $&gap_ps"
echo "unselected_flips = $&flips"
echo "end_mv = $&end_far"
echo "cp_ff = $&cp"
let after_mv = 1000*nbl_after
echo "nbl_after_mv = $&after_mv"

* BANK MIDPOINT
* Every unit is drawn alike, and only the weight-1 unit's midpoint keeps its schematic name in the
* extracted netlist, since LVS cannot tell the units of one weight apart.
meas tran mid_one min v(xw.xb_m0) from=boost_on to=$tend
let mid_mv = 1000*mid_one
echo "mid_min_mv = $&mid_mv"
rusage time
.endc
.end
