Codes 0 to 3 writing the far cell at 0.232 V, where code 1 once failed, and at the margin of code 0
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
save v(vdd) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 8n
set steps = 8

* MARGIN OF CODE 0
* The same bisection as the wmargin bench, on nominal devices. The margin of every code is the
* trim bench's.
alterparam trim2 = 0
alterparam trim1 = 0
alterparam trim0 = 0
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
  echo "error: the far cell was not written at any VREF at code 0"
  quit 1
end
if $high = 0.64
  echo "error: the far cell was written at every VREF at code 0"
  quit 1
end
let margin = 1000*$low
echo "margin_mv_0 = $&margin"
set code0_low = $low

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
