Far-cell write of the trim bench, by trim code and write reference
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
* The bench sets the code, the window and the steps. A repeat count is read when the block is
* parsed, so every variable has a value before the settings arrive.
set code = 0
set low = 0
set high = 0
set steps = 1
* BENCH SETTINGS
save v(vdd) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 8n

* FLIP LEVEL
* The highest VREF that still writes the far cell at one code, by the wmargin bench's bisection.
let bit2 = floor($code/4)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit0 = $code - 2*floor($code/2)
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
alterparam trim2 = $bit2
alterparam trim1 = $bit1
alterparam trim0 = $bit0
set start_low = $low
set start_high = $high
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
if $low = $start_low
  echo "error: the far cell was not written at any VREF of the window at code $code"
  quit 1
end
if $high = $start_high
  echo "error: the far cell was written at every VREF of the window at code $code"
  quit 1
end
let level = 1000*$low
let resolution = 1000*($high - $low)
echo "flip_level_mv = $&level"
echo "resolution_mv = $&resolution"
rusage time
.endc
.end
