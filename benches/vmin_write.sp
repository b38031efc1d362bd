Far-cell write at one supply and trim code, with the access timed out at tend
.option method=gear reltol=1e-4 klu
.param code=0 vref=0
.param trim2={floor(code/4)} trim1={floor(code/2)-2*floor(code/4)} trim0={code-2*floor(code/2)}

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
save v(vdd) v(wl15) v(boost) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set supply = 1.08
set code = 0
set tend = 400n
set vref = 0
* BENCH SETTINGS
alterparam vdd = $supply
alterparam code = $code
alterparam vref = $vref
reset
tran 100p $tend 0 2n

* END STATE
* Every measure here is a find or an extreme over the whole run, so none of them can fail and
* leave a stale value behind.
meas tran supply find v(vdd) at=$tend
meas tran q_end find v(xw.xc_x15_q) at=$tend
meas tran qb_end find v(xw.xc_x15_qb) at=$tend
meas tran word_max max v(wl15)
meas tran word_end find v(wl15) at=$tend
meas tran boost_max max v(boost)
meas tran boost_end find v(boost) at=$tend
echo "supply_v = $&supply"
echo "q_end_v = $&q_end"
echo "qb_end_v = $&qb_end"
echo "word_max_v = $&word_max"
echo "word_end_v = $&word_end"
echo "boost_max_v = $&boost_max"
echo "boost_end_v = $&boost_end"
rusage time
.endc
.end
