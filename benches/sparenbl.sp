Negative bit-line undershoot of the spare column at the top code, repaired and unrepaired writes
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
.include $ROOT/spice/spare.sp
.option method=gear reltol=1e-4 klu
.param enable=0 miss=0

* SUPPLY, TRIM AND WRITE REFERENCE
VDD vdd 0 {vdd}
VT2 t2s 0 {vdd}
RT2 t2s t2 200
VT1 t1s 0 {vdd}
RT1 t1s t1 200
VT0 t0s 0 {vdd}
RT0 t0s t0 200
VREF vref 0 0

* CLOCK AND INPUTS
* A write of 1 to row 15, way 0 of data bit 0, as in the nbl bench.
.include $ROOT/benches/write_far.inc

* REPAIR CODE
* REDCOL names data bit 0, and way 0 unless miss is set, when it names way 1.
VREDEN redens 0 {enable*vdd}
RREDEN redens reden 200
VREDLOW redlows 0 0
RREDCOL3 redlows redcol3 200
RREDCOL2 redlows redcol2 200
RREDCOL1 redlows redcol1 200
VREDCOL0 redcol0s 0 {miss*vdd}
RREDCOL0 redcol0s redcol0 200

* WRITE COLUMN OF DATA BIT 0
.param far_q=0 rest_q=0
.include $ROOT/benches/wcolumn.inc

* SPARE COLUMN
* Every data input of the select carries the written bit, as the latch outputs would.
XRM reden redcol3 redcol2 redcol1 redcol0 ca1 ca0 csen we boost sae d d d d spsel spselb spwe
+ spboost spsae spd takeb3 takeb2 takeb1 takeb0 vdd 0 redmatch
XSP wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb spsel spselb spd spwe spboost t0 t1 t2
+ spsae takeb3 takeb2 takeb1 takeb0 one3 one2 one1 one0 zero3 zero2 zero1 zero0 vdd 0 spare

* SPARE WIRES
* The macro's gated tracks and steering lines. Each steering line carries one override gate of a
* slice's sense amplifier as well.
CSPSEL spsel 0 10f
CSPSELB spselb 0 10f
CSPWE spwe 0 10f
CSPBOOST spboost 0 10f
CSPSAE spsae 0 10f
CSPD spd 0 10f
CONE0 one0 0 10f
CONE1 one1 0 10f
CONE2 one2 0 10f
CONE3 one3 0 10f
CZERO0 zero0 0 10f
CZERO1 zero1 0 10f
CZERO2 zero2 0 10f
CZERO3 zero3 0 10f

* SPARE CELLS
* Every spare cell holds 0, so a repaired write of 1 to row 15 drives the spare's BLB negative.
.ic v(xsp.xw.xc_x0_q)=0 v(xsp.xw.xc_x0_qb)={vdd} v(xsp.xw.xc_x1_q)=0 v(xsp.xw.xc_x1_qb)={vdd} v(xsp.xw.xc_x2_q)=0 v(xsp.xw.xc_x2_qb)={vdd} v(xsp.xw.xc_x3_q)=0 v(xsp.xw.xc_x3_qb)={vdd}
.ic v(xsp.xw.xc_x4_q)=0 v(xsp.xw.xc_x4_qb)={vdd} v(xsp.xw.xc_x5_q)=0 v(xsp.xw.xc_x5_qb)={vdd} v(xsp.xw.xc_x6_q)=0 v(xsp.xw.xc_x6_qb)={vdd} v(xsp.xw.xc_x7_q)=0 v(xsp.xw.xc_x7_qb)={vdd}
.ic v(xsp.xw.xc_x8_q)=0 v(xsp.xw.xc_x8_qb)={vdd} v(xsp.xw.xc_x9_q)=0 v(xsp.xw.xc_x9_qb)={vdd} v(xsp.xw.xc_x10_q)=0 v(xsp.xw.xc_x10_qb)={vdd} v(xsp.xw.xc_x11_q)=0 v(xsp.xw.xc_x11_qb)={vdd}
.ic v(xsp.xw.xc_x12_q)=0 v(xsp.xw.xc_x12_qb)={vdd} v(xsp.xw.xc_x13_q)=0 v(xsp.xw.xc_x13_qb)={vdd} v(xsp.xw.xc_x14_q)=0 v(xsp.xw.xc_x14_qb)={vdd} v(xsp.xw.xc_x15_q)=0 v(xsp.xw.xc_x15_qb)={vdd}

.control
set num_threads=1
save v(vdd) v(boost) v(spboost) v(wl15) v(xsp.xw.xd_clg) v(xsp.xw.nbl) v(xsp.dlb) v(xsp.blb)
save v(xsp.xw.xc_x15_q) v(xsp.xw.xc_x15_qb) v(xw.xc_x15_q) v(xw.xc_x15_qb)
set tend = 9n

* THREE WRITES
* REDEN low, then REDEN high with REDCOL on another way, then a repaired write. The spare's
* driver and bank must stay idle in the first two. Each depth is the excursion below VSS, 0 when
* the node stays above it, and the lowest level is printed beside it. The undershoot of the
* repaired write is taken from SPBOOST rising to the spare's clamp gate rising again, as the nbl
* bench takes it.
foreach case 0 1 2
  if $case = 0
    alterparam enable = 0
    alterparam miss = 0
  end
  if $case = 1
    alterparam enable = 1
    alterparam miss = 1
  end
  if $case = 2
    alterparam enable = 1
    alterparam miss = 0
  end
  reset
  tran 100p $tend 0 2n
  meas tran supply find v(vdd) at=$tend
  meas tran nbl_deep min v(xsp.xw.nbl) from=0.5n to=$tend
  meas tran dlb_deep min v(xsp.dlb) from=0.5n to=$tend
  meas tran spare_q find v(xsp.xw.xc_x15_q) at=$tend
  meas tran spare_qb find v(xsp.xw.xc_x15_qb) at=$tend
  meas tran slice_q find v(xw.xc_x15_q) at=$tend
  meas tran slice_qb find v(xw.xc_x15_qb) at=$tend
  if slice_q lt slice_qb
    echo "error: the slice's far cell was not written in case $case"
    quit 1
  end
  let nbl_low = 1000*nbl_deep
  let dlb_low = 1000*dlb_deep
  let nbl_mv = -nbl_low
  let dlb_mv = -dlb_low
  if nbl_mv lt 0
    let nbl_mv = 0
  end
  if dlb_mv lt 0
    let dlb_mv = 0
  end
  let written = spare_q gt spare_qb
  if $case = 0
    echo "nbl_off_low_mv = $&nbl_low"
    echo "dlb_off_low_mv = $&dlb_low"
    echo "nbl_off_mv = $&nbl_mv"
    echo "dlb_off_mv = $&dlb_mv"
    set flips = "$&written"
  end
  if $case = 1
    echo "nbl_miss_low_mv = $&nbl_low"
    echo "dlb_miss_low_mv = $&dlb_low"
    echo "nbl_miss_mv = $&nbl_mv"
    echo "dlb_miss_mv = $&dlb_mv"
    let both = $flips + written
    set flips = "$&both"
  end
  if $case = 2
    if written = 0
      echo "error: the spare's far cell was not written on the repaired write"
      quit 1
    end
    meas tran spboost_on when v(spboost)='vdd/2' rise=1
    meas tran reclamp when v(xsp.xw.xd_clg)='vdd/2' rise=1
    meas tran far_min min v(xsp.blb) from=spboost_on to=reclamp
    let far_mv = -1000*far_min
    echo "nbl_mv = $&nbl_mv"
    echo "dlb_mv = $&dlb_mv"
    echo "far_mv = $&far_mv"
  end
end
echo "idle_flips = $flips"
rusage time
.endc
.end
