Read access of the far cell through one write column with full row and column decode
.option method=gear reltol=1e-4 klu
.param data=1
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp

* SOURCES
* The first access reads row 14, which holds the opposite value, so Q starts opposite to the
* read of row 15 at 25 ns. The first edge waits 5 ns for the power-up pulse of the timing chain to
* end, since ctrl ignores a clock edge while DONE is high. The address pin A0 moves 0.1 ns after
* that edge and passes its input latch for the next one. The static inputs stand for latch
* outputs. Every input comes through 200 ohm and the latch-output wire of the macro.
VDD vdd 0 {vdd}
VCLK clksource 0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
VRA0 ra0source 0 pwl(0 0 5.1n 0 5.2n {vdd})
RCLK clksource clk 200
VHIGH high 0 {vdd}
VLOW low 0 0
RCEN high cen 200
RWEN low wen 200
RRA3 high ra3 200
RRA2 high ra2 200
RRA1 high ra1 200
RA0 ra0source a0 200
XLA0 lopen lopenb a0 ra0 vdd 0 inlatch
RCA1 low ca1 200
RCA0 low ca0 200
RD low d 200
VT2 t2 0 {trim2*vdd}
VT1 t1 0 {trim1*vdd}
VT0 t0 0 {trim0*vdd}
VREF vref 0 0
CCEN cen 0 5f
CWEN wen 0 5f
CRA3 ra3 0 5f
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CRA0 ra0 0 5f
CCA1 ca1 0 5f
CCA0 ca0 0 5f
CD d 0 5f
CA0 a0 0 2f

* READ PATH
* The far cell of way 0 holds data and every other cell of the column the opposite.
.param far_q={data} rest_q={1-data}
.include $ROOT/benches/wcolumn.inc

.control
set num_threads=1
save clk wl15 wl14 sae q preb dl dlb xw.xc_x15_q xw.xc_x14_q bl blb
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
  meas tran dlsae find v(dl) when v(sae)=$&half rise=1 td=23n
  meas tran dlbsae find v(dlb) when v(sae)=$&half rise=1 td=23n
  meas tran qstart find v(q) at=25n
  meas tran qend find v(q) at=37n
  meas tran farstart find v(xw.xc_x15_q) at=25n
  meas tran farend find v(xw.xc_x15_q) at=37n
  meas tran nearend find v(xw.xc_x14_q) at=37n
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
    echo "read miss: Q did not go from the opposite value to $&polarity"
    let errors = errors + 1
  end
  if $celltext = 0
    echo "read miss: rows 14 and 15 did not hold their values through the reads of $&polarity"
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
