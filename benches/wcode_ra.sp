Write margin of the far cell at every trim code with the word-line underdrive on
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
.param ra=1

.control
set num_threads=1
save v(vdd) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 8n
set steps = 11

* MARGIN BY CODE
* The wcode bench's bisection on nominal devices, eleven steps over 0.8 V, so 0.4 mV.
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
    set first_low = $low
    set last_low = $low
    set smallest = 1000
  else
    let step = 1000*($low - $last_low)
    if step lt $smallest
      set smallest = "$&step"
    end
    set last_low = $low
  end
end

* STEPS
let gain = 1000*($low - $first_low)
echo "gain_mv = $&gain"
echo "margin_step_mv = $smallest"
rusage time
.endc
.end
