Write margin gained from code 0 to code 7, and codes 0 to 3 at 0.232 V and at the margin of code 0
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
.option method=gear reltol=1e-4 klu
.param vref=0 trim2=0 trim1=0 trim0=0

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
.include $ROOT/benches/write_far.inc

* WRITE COLUMN
* The far cell holds 0 and is written to 1.
.param far_q=0 rest_q=0
.include $ROOT/benches/wcolumn.inc

.control
set num_threads=1
save v(vdd) v(boost) v(blb) v(xw.xd_clg) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 8n
set steps = 11

* UNDERSHOOT OF CODE 7
* Taken with VREF at VSS over the nbl bench's window, from BOOST rising to the clamp's gate rising
* again.
alterparam vref = 0
alterparam trim2 = 1
alterparam trim1 = 1
alterparam trim0 = 1
reset
tran 100p $tend 0 2n
meas tran boost_on when v(boost)='vdd/2' rise=1
meas tran reclamp when v(xw.xd_clg)='vdd/2' rise=1
meas tran far_min min v(blb) from=boost_on to=reclamp
let undershoot = -1000*far_min
set undershoot = "$&undershoot"

* MARGINS OF CODES 0 AND 7
* The same bisection as the wmargin bench, on nominal devices, in eleven steps of 0.8 V, so the
* resolution is 0.4 mV.
foreach code 0 7
  set trim = 0
  if $code = 7
    set trim = 1
  end
  alterparam trim2 = $trim
  alterparam trim1 = $trim
  alterparam trim0 = $trim
  set low = -0.16
  set high = 0.64
  repeat $steps
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vref = $middle
    reset
    tran 100p $tend 0 2n
    meas tran supply find v(vdd) at=$tend
    meas tran q_end find v(xw.xc_x15_q) at=$tend
    meas tran qb_end find v(xw.xc_x15_qb) at=$tend
    if q_end - qb_end gt supply/2
      set low = $middle
    else
      set high = $middle
    end
  end
  if $low = -0.16
    echo "error: the far cell was not written at any VREF at code $code"
    quit 1
  end
  if $high = 0.64
    echo "error: the far cell was written at every VREF at code $code"
    quit 1
  end
  let margin = 1000*$low
  echo "margin_mv_$code = $&margin"
  if $code = 0
    set code0_low = $low
  end
end

* GAIN OF THE ASSIST
let gain = 1000*($low - $code0_low)
let ratio = gain/$undershoot
echo "undershoot_mv_7 = $undershoot"
echo "gain_mv = $&gain"
echo "gain_ratio = $&ratio"

* FAILING CASE OF CODE 1
* VREF at 0.232 V lay between the margins of codes 1 and 0 of the first cut, whose NBL floated to
* the end of the boost, so code 0 wrote and code 1 did not. The same test then runs at code 0's
* own margin on this circuit, the highest VREF at which code 0 still writes.
foreach level 0.232 $code0_low
  alterparam vref = $level
  set written = 0
  foreach code 0 1 2 3
    let bit1 = floor($code/2)
    let bit0 = $code - 2*floor($code/2)
    set bit1 = "$&bit1"
    set bit0 = "$&bit0"
    alterparam trim2 = 0
    alterparam trim1 = $bit1
    alterparam trim0 = $bit0
    reset
    tran 100p $tend 0 2n
    meas tran supply find v(vdd) at=$tend
    meas tran q_end find v(xw.xc_x15_q) at=$tend
    meas tran qb_end find v(xw.xc_x15_qb) at=$tend
    if q_end - qb_end gt supply/2
      let count = $written + 1
      set written = "$&count"
    else
      echo "code $code does not write at VREF $level V"
    end
  end
  if $level = 0.232
    echo "codes_written_232 = $written"
  else
    echo "codes_written_code0 = $written"
  end
end
rusage time
.endc
.end
