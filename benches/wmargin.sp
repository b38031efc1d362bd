Write margin of the far cell against a raised write reference, production code
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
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
.include $ROOT/benches/write_far.inc

* WRITE COLUMN
* The far cell holds 0 and is written to 1.
.param far_q=0 rest_q=0
.include $ROOT/benches/wcolumn.inc

.control
set num_threads=1
save v(vdd) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 8n
set steps = 5

* BISECTION
* The write low moves up with VREF, through the clamp and the pull-down alike. A write
* counts when the far cell has flipped by the end of the run, well after precharge returns.
* The window holds the production code's samples (about 0.22 to 0.31 V at slow) with room on both
* sides; a sample outside it stops the deck. Five steps resolve 5 mV.
set low = 0.20
set high = 0.36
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

if $low = 0.20
  echo "error: the far cell was not written at any VREF"
  quit 1
end
if $high = 0.36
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
