Setup, hold, minimum clock phases, shortest cycle and CLK to Q of sram64x4
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/trim_code.inc

* RUN PARAMETERS
* CLK rises through 50% at tclk, stays high for high_phase and low for low_phase, then rises
* again. The rising edge of the setup and hold searches takes setup_clk_edge or hold_clk_edge
* from 0 to VDD, or clk_edge for both where it is set, and every other CLK edge 100 ps. Every
* moving input crosses 50% from its old to its new level at move. circuit 1 is the control path
* alone, circuit 2 the write column with its read path. The control block sets the sources with
* alter between runs, so these defaults serve only the operating point.
.param circuit=1 held=0
.param tclk=1n high_phase=100n low_phase=100n move=10n setup_clk_edge=100p hold_clk_edge=300p clk_edge=0
.param cen_old=1 cen_new=1 wen_old=1 wen_new=1 a5_old=1 a5_new=1 a2_old=1 a2_new=1 d_old=1 d_new=1
.param far_q=0 rest_q=0 q_start=1

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
VCLK clksource 0 pwl(0 0 {tclk-50p} 0 {tclk+50p} {vdd} {tclk+high_phase-50p} {vdd} {tclk+high_phase+50p} 0
+ {tclk+high_phase+low_phase-50p} 0 {tclk+high_phase+low_phase+50p} {vdd})
RCLK clksource clk 200
VSETUPEDGE setup_edge 0 {clk_edge > 0 ? clk_edge : setup_clk_edge}   $ carries the edge into the control block
VHOLDEDGE hold_edge 0 {clk_edge > 0 ? clk_edge : hold_clk_edge}   $ carries the edge into the control block

* MOVING INPUTS AND THEIR LATCHES
* A5 and A2 feed the two predecoders (RA3 and RA0), so the address picks row 15, 14, 7 or 6 of
* way 0. Pins carry 2 fF of wire and latch outputs 5 fF.
VCEN censource 0 pwl(0 {cen_old*vdd} {move-50p} {cen_old*vdd} {move+50p} {cen_new*vdd})
VWEN wensource 0 pwl(0 {wen_old*vdd} {move-50p} {wen_old*vdd} {move+50p} {wen_new*vdd})
VA5 a5source 0 pwl(0 {a5_old*vdd} {move-50p} {a5_old*vdd} {move+50p} {a5_new*vdd})
VA2 a2source 0 pwl(0 {a2_old*vdd} {move-50p} {a2_old*vdd} {move+50p} {a2_new*vdd})
VD dsource 0 pwl(0 {d_old*vdd} {move-50p} {d_old*vdd} {move+50p} {d_new*vdd})
RCEN censource cen_pin 200
RWEN wensource wen_pin 200
RA5 a5source a5_pin 200
RA2 a2source a2_pin 200
RD dsource d_pin 200
CCENPIN cen_pin 0 2f
CWENPIN wen_pin 0 2f
CA5PIN a5_pin 0 2f
CA2PIN a2_pin 0 2f
CDPIN d_pin 0 2f
XLC lopen lopenb cen_pin cen vdd 0 inlatch
XLW lopen lopenb wen_pin wen vdd 0 inlatch
XLA5 lopen lopenb a5_pin ra3 vdd 0 inlatch
XLA2 lopen lopenb a2_pin ra0 vdd 0 inlatch
XLD lopen lopenb d_pin d vdd 0 inlatch
CCEN cen 0 5f
CWEN wen 0 5f
CRA3 ra3 0 5f
CRA0 ra0 0 5f
CD d 0 5f

* STATIC ADDRESS BITS
* They stand for latch outputs holding A4 = A3 = 1 and A1 = A0 = 0.
VHIGH high 0 {vdd}
VLOW low 0 0
RRA2 high ra2 200
RRA1 high ra1 200
RCA1 low ca1 200
RCA0 low ca0 200
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CCA1 ca1 0 5f
CCA0 ca0 0 5f

.if (circuit == 1)
* CONTROL PATH
* The loads are those of the write column bench with the drawn column's own gates added (one
* cell on each word line, 0.4 fF; a mux leg on SEL and SELB, 1.5 and 1.7 fF; a write driver on WE,
* 3.8 fF; a bank on BOOST, 3.0 fF; a sense amplifier on SAE, 7.8 fF; a column and the data-line
* precharge on PREB, 4.0 fF). D carries the write driver's two input gates, about 2.5 fF.
XC clk cen wen preb wlen csen we boost sae lopen lopenb vdd 0 ctrl
XR ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV 0 wlen vwl vdd 0 vwl
XD ca1 ca0 csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec
CWL0 wl0 0 13.3f
CWL1 wl1 0 13.3f
CWL2 wl2 0 13.3f
CWL3 wl3 0 13.3f
CWL4 wl4 0 13.3f
CWL5 wl5 0 13.3f
CWL6 wl6 0 13.3f
CWL7 wl7 0 13.3f
CWL8 wl8 0 13.3f
CWL9 wl9 0 13.3f
CWL10 wl10 0 13.3f
CWL11 wl11 0 13.3f
CWL12 wl12 0 13.3f
CWL13 wl13 0 13.3f
CWL14 wl14 0 13.3f
CWL15 wl15 0 13.3f
CSEL0 sel0 0 14.0f
CSEL1 sel1 0 14.0f
CSEL2 sel2 0 14.0f
CSEL3 sel3 0 14.0f
CSELB0 selb0 0 14.8f
CSELB1 selb1 0 14.8f
CSELB2 selb2 0 14.8f
CSELB3 selb3 0 14.8f
CWE we 0 23.2f
CBOOST boost 0 20.0f
CSAE sae 0 39.2f
CPREB preb 0 45.7f
CLOPEN lopen 0 14.3f   $ seven more latches and 8 fF of wire
CLOPENB lopenb 0 10.8f   $ seven more latches and 8 fF of wire
CDRIVER d 0 2.5f
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0
.else
* WRITE COLUMN AND READ PATH
* wcolumn.inc lumps the gates of all twelve latches into its 18.8 fF on LOPEN and 12.8 fF on
* LOPENB, so the control block takes the five real ones off with alter after every reset.
VT2 t2 0 {trim2*vdd}
VT1 t1 0 {trim1*vdd}
VT0 t0 0 {trim0*vdd}
VREF vref 0 0
.include $ROOT/benches/wcolumn.inc
.ic v(xsa.state)={q_start*vdd} v(xsa.stateb)={(1-q_start)*vdd}
.endif

* LATCHES HOLDING A WRITE OF ROW 15
* The minimum low phase starts with CLK high after an access, the latches closed on A2 = WEN = D = 1
* and the pins already at the read of row 14.
.if (held == 1)
.ic v(xlc.x)={vdd} v(xlc.y)=0 v(xlw.x)={vdd} v(xlw.y)=0 v(xla5.x)={vdd} v(xla5.y)=0
.ic v(xla2.x)={vdd} v(xla2.y)=0 v(xld.x)={vdd} v(xld.y)=0
.endif

.control
set num_threads=1
save clk lopen cen wen ra0 d we boost sae q
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
save xc.idle xw.xc_x15_q xw.xc_x15_qb xw.xc_x14_q xw.xc_x14_qb
set steps = 6
set edgesteps = 4
set tstep = 100p
let supply = @vdd[dc]
let value = @vsetupedge[dc]
set setupedge = "$&value"
let value = @vholdedge[dc]
set holdedge = "$&value"
* BENCH SETTINGS
set rail = "$&supply"
let value = supply/2
set half = "$&value"
let value = 0.9*supply
set high = "$&value"
let value = 0.1*supply
set low = "$&value"
set tclk = 1e-9
set errors = 0

* REFERENCE ACCESSES
* A write and a read of row 15 on the control path with settled inputs. A search counts an access
* only if its word line, WE, SAE or Q crosses 50% no more than 10% later after CLK than here.
alterparam circuit = 1
reset
foreach operation 1 0
  alter @vclk[pwl] = [ 0 0 0.95e-9 0 1.05e-9 $rail ]
  let level = $operation*supply
  alter @vwen[pwl] = [ 0 $&level ]
  tran $tstep 8n
  meas tran clkrise when v(clk)=$half rise=1
  meas tran wlrise when v(wl15)=$half rise=1
  meas tran wlfall when v(wl15)=$half fall=1
  if $operation = 1
    meas tran werise when v(we)=$half rise=1
    meas tran wefall when v(we)=$half fall=1
    meas tran boostfall when v(boost)=$half fall=1
    meas tran idlerise when v(xc.idle)=$half rise=1 td=1.1n
    let value = 1.1*(wlrise - clkrise)
    set wldue = "$&value"
    let value = 1.1*(werise - clkrise)
    set wedue = "$&value"
    let value = max(max(wlfall, wefall), boostfall) - clkrise
    set accessend = "$&value"
    let value = idlerise - clkrise
    set idle = "$&value"
    let value = wlfall - clkrise + 0.3e-9
    set columnend = "$&value"
  else
    meas tran saerise when v(sae)=$half rise=1
    let value = 1.1*(saerise - clkrise)
    set saedue = "$&value"
  end
  destroy all
end
let value = max(max($wldue, $wedue), $saedue) + 0.1e-9
set singledue = "$&value"
let value = max($wldue, $saedue) + 0.1e-9
set seconddue = "$&value"

* SEARCHES
* Jobs 1 to 5 move CEN, WEN or A around one edge on the control path, job 6 shortens the high
* and job 7 the low phase between a write of row 15 and a read of row 14, jobs 8 and 9 move D
* around a write of the far cell on the write column, and job 10 shortens the cycle between that
* write and the read of row 14.
foreach job 1 2 3 4 5 6 7 8 9 10
  set cen0 = 1
  set cen1 = 1
  set wen0 = 1
  set wen1 = 1
  set a50 = 1
  set a51 = 1
  set a20 = 1
  set a21 = 1
  set d0 = 1
  set d1 = 1
  set start = 0
  set hphase = 100e-9
  set lphase = 100e-9
  set rownew = 15
  set opnew = 1
  set rowold = 15
  set opold = 1
  set bottom = -0.16
  set top = 0.16

  * ONE EDGE ON THE CONTROL PATH
  * Each run tells whether the new level was taken (setup passes) and whether the old one was
  * kept (hold passes). An operation is 0 none, 1 write or 2 read, and row -1 is no word line.
  * A moves two bits in opposite directions, so a run that takes one and misses the other opens
  * row 15 or row 6.
  set kind = 1
  if $job = 1
    set cen0 = 0
    set rowold = -1
    set opold = 0
  end
  if $job = 2
    set cen1 = 0
    set rownew = -1
    set opnew = 0
  end
  if $job = 3
    set wen0 = 0
    set opold = 2
  end
  if $job = 4
    set wen1 = 0
    set opnew = 2
  end
  if $job = 5
    set wen0 = 0
    set wen1 = 0
    set a50 = 0
    set a21 = 0
    set rownew = 14
    set opnew = 2
    set rowold = 7
    set opold = 2
  end

  * TWO ACCESSES
  * A write of 1 to row 15 and a read of row 14, whose inputs move 0.1 ns after the first edge as
  * in every bench. A short high phase keeps the period at 1.5 times the access's busy time,
  * above the shortest cycle. A short low phase follows a high phase that outlasted the access,
  * so that run starts with CLK high, the control idle and the latches closed on the write.
  if ($job = 6) | ($job = 7) | ($job = 10)
    set wen1 = 0
    set a21 = 0
    set d1 = 0
    set rownew = 14
    set opnew = 2
    set bottom = 0.02
    set top = 0.98
    let value = $tclk + 0.1e-9
    set move = "$&value"
  end
  if $job = 6
    set kind = 2
  end
  if $job = 7
    set kind = 3
    set start = 1
    set tclk = 0.5e-9
    set move = 0.1e-9
    alterparam held = 1
    reset
  end

  * WRITE COLUMN
  * Reads of the far cell against fifteen opposite cells give CLK to Q first. D then moves from
  * 1 to 0 over a far cell at 1 (Q at 0, as the read of 1 found it), and from 0 to 1 over a far
  * cell at 0 (Q at 1), so taking the new level flips the cell and keeping the old one leaves it.
  if $job = 8
    set tclk = 1e-9
    alterparam held = 0
    alterparam circuit = 2
    set qdelay = 0
    foreach data 0 1
      alterparam far_q = $data
      let value = 1 - $data
      set other = "$&value"
      alterparam rest_q = $other
      alterparam q_start = $other
      reset
      alter clopen = 14.3e-15
      alter clopenb = 10.8e-15
      alter @vclk[pwl] = [ 0 0 0.95e-9 0 1.05e-9 $rail ]
      alter @vwen[pwl] = [ 0 0 ]
      tran $tstep 5n
      meas tran clkrise when v(clk)=$half rise=1
      meas tran qcross when v(q)=$half cross=1
      meas tran qend find v(q) at=4.99n
      meas tran farend find v(xw.xc_x15_q) at=4.99n
      let want = $data*supply
      if (abs(qend - want) gt 0.1*supply) | (abs(farend - want) gt 0.1*supply)
        echo "error: the read of $data on the write column failed"
        quit 1
      end
      let value = max(qcross - clkrise, $qdelay)
      set qdelay = "$&value"
      destroy all
    end
    let value = 1.1*$qdelay
    set qdue = "$&value"
    set kind = 4
    set d1 = 0
    set newfar = 0
    set oldfar = 1
    set qkeep = 0
  end
  if $job = 9
    set kind = 4
    set d0 = 0
    set newfar = 1
    set oldfar = 0
    set qkeep = 1
    alterparam far_q = 0
    alterparam q_start = 1
    reset
    alter clopen = 14.3e-15
    alter clopenb = 10.8e-15
  end
  if $job = 10
    set kind = 5
    set bottom = 3
    set top = 9
  end

  set passseen = 0
  set failseen = 0
  set newseen = 0
  set newfail = 0
  set oldseen = 0
  set oldfail = 0
  set setpass = $bottom
  set setfail = $top
  set holdfail = $bottom
  set holdpass = $top
  set joint = 0
  if ($kind = 1) | ($kind = 4)
    set joint = 1
    * The setup and hold ranges move with their CLK edge, since a slower edge closes the latches
    * later (0.2 to 0.4 ns per ns of edge from fast to slow).
    let value = -0.03 + 0.3*($setupedge*1e9 - 0.1)
    set setpass = "$&value"
    let value = $setpass + 0.08
    set setfail = "$&value"
    let value = -0.03 + 0.3*($holdedge*1e9 - 0.1)
    set holdfail = "$&value"
    let value = $holdfail + 0.08
    set holdpass = "$&value"
  end
  * The setup and the hold bound have their own runs, setup first, since their CLK edges differ.
  set runs = $steps
  if $joint = 1
    let value = 2*$edgesteps
    set runs = "$&value"
  end
  set run = 0
  while $run lt $runs
    let value = $run + 1
    set run = "$&value"
    * NEXT POINT
    set edge = 100e-12
    if $joint = 1
      set setuprun = 1
      set search = setup
      let point = ($setpass + $setfail)/2
      set edge = $setupedge
      if $run gt $edgesteps
        set setuprun = 0
        set search = hold
        let point = ($holdfail + $holdpass)/2
        set edge = $holdedge
      end
      let value = $tclk + point*1e-9
      set move = "$&value"
    else
      let point = ($bottom + $top)/2
    end
    set point = "$&point"
    if $kind = 2
      let value = $point*1e-9
      set hphase = "$&value"
      let value = 1.5*$idle - $hphase
      set lphase = "$&value"
    end
    if $kind = 3
      let value = $point*1e-9
      set lphase = "$&value"
    end
    if $kind = 5
      let value = $point*0.5e-9
      set hphase = "$&value"
      set lphase = "$&value"
    end
    let value = $tclk + $hphase + $lphase
    if $start = 1
      let value = $tclk + $lphase
    end
    set second = "$&value"
    if $kind = 1
      let value = $tclk + $singledue
    end
    if ($kind = 2) | ($kind = 3)
      let value = $second + $seconddue
    end
    if $kind = 4
      let value = $tclk + $columnend
    end
    if $kind = 5
      let value = $second + $qdue + 0.3e-9
    end
    set tstop = "$&value"
    let value = $tstop - 10e-12
    set tend = "$&value"

    * RUN
    * CLK starts low, or high for the minimum low phase, whose first edge is then a falling one.
    * A phase under 0.1 ns is a runt pulse with the same 100 ps edges, so it still crosses 50% at
    * both of its ends.
    let e0 = $tclk - $edge/2
    let e1 = $tclk + $edge/2
    let e2 = $tclk + $hphase - 50e-12
    let e3 = $tclk + $hphase + 50e-12
    let e4 = $second - 50e-12
    let e5 = $second + 50e-12
    if $start = 1
      if $lphase lt 100e-12
        let dip = $tclk + $lphase/2
        let level = supply*(0.5 - $lphase/200e-12)
        alter @vclk[pwl] = [ 0 $rail $&e0 $rail $&dip $&level $&e5 $rail ]
      else
        alter @vclk[pwl] = [ 0 $rail $&e0 $rail $&e1 0 $&e4 0 $&e5 $rail ]
      end
    else
      if $hphase lt 100e-12
        let peak = $tclk + $hphase/2
        let level = supply*(0.5 + $hphase/200e-12)
        alter @vclk[pwl] = [ 0 0 $&e0 0 $&peak $&level $&e3 0 $&e4 0 $&e5 $rail ]
      else
        alter @vclk[pwl] = [ 0 0 $&e0 0 $&e1 $rail $&e2 $rail $&e3 0 $&e4 0 $&e5 $rail ]
      end
    end
    let m0 = $move - 50e-12
    let m1 = $move + 50e-12
    let old = $cen0*supply
    let new = $cen1*supply
    alter @vcen[pwl] = [ 0 $&old $&m0 $&old $&m1 $&new ]
    let old = $wen0*supply
    let new = $wen1*supply
    alter @vwen[pwl] = [ 0 $&old $&m0 $&old $&m1 $&new ]
    let old = $a50*supply
    let new = $a51*supply
    alter @va5[pwl] = [ 0 $&old $&m0 $&old $&m1 $&new ]
    let old = $a20*supply
    let new = $a21*supply
    alter @va2[pwl] = [ 0 $&old $&m0 $&old $&m1 $&new ]
    let old = $d0*supply
    let new = $d1*supply
    alter @vd[pwl] = [ 0 $&old $&m0 $&old $&m1 $&new ]
    tran $tstep $tstop

    * WORD LINES
    * Rows above 50% other than the expected one, over the run or on either side of the second
    * edge.
    let first = time le $second
    let later = time gt $second
    let straynew = 0
    let strayold = 0
    let straytwo = 0
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let peak = vecmax(v(wl$row))
      let straynew = straynew + (peak gt $half)*($row ne ($rownew))
      let strayold = strayold + (peak gt $half)*($row ne ($rowold))
      let peakfirst = vecmax(v(wl$row)*first)
      let peaklater = vecmax(v(wl$row)*later)
      let straytwo = straytwo + (peakfirst gt $half)*($row ne 15) + (peaklater gt $half)*($row ne 14)
    end

    * ONE EDGE ON THE CONTROL PATH
    if $kind = 1
      let due = $tclk + $wldue
      let wlnew = 0
      if $rownew ge 0
        meas tran wlnew find v(wl$rownew) at=$&due
      end
      let wlold = 0
      if $rowold ge 0
        meas tran wlold find v(wl$rowold) at=$&due
      end
      let due = $tclk + $wedue
      let weontime = 0
      let saeontime = 0
      meas tran weontime find v(we) at=$&due
      let due = $tclk + $saedue
      meas tran saeontime find v(sae) at=$&due
      let wepeak = vecmax(v(we))
      let boostpeak = vecmax(v(boost))
      let saepeak = vecmax(v(sae))
      let operation0 = (wepeak lt $half) & (boostpeak lt $half) & (saepeak lt $half)
      let operation1 = (weontime gt $half) & (boostpeak gt $half) & (saepeak lt $half)
      let operation2 = (saeontime gt $half) & (wepeak lt $half) & (boostpeak lt $half)
      let newgood = (straynew eq 0) & ((wlnew gt $half) | ($rownew lt 0)) & operation$opnew
      let oldgood = (strayold eq 0) & ((wlold gt $half) | ($rowold lt 0)) & operation$opold
      set newgood = "$&newgood"
      set oldgood = "$&oldgood"
    end

    * TWO ACCESSES ON THE CONTROL PATH
    * The write must hold its latched inputs until its word line, WE and BOOST are down.
    * A measure that fails keeps the value set before it, which fails the run.
    if $kind = 2
      let due = $tclk + $wldue
      let wlfirst = 0
      let wefirst = 0
      meas tran wlfirst find v(wl15) at=$&due
      let due = $tclk + $wedue
      meas tran wefirst find v(we) at=$&due
      let due = $tclk + $accessend
      let outside = 2*supply*((time lt $tclk) | (time gt due))
      let held = min(min(vecmin(v(wen) + outside), vecmin(v(ra0) + outside)), vecmin(v(d) + outside))
      let good = (straytwo eq 0) & (wlfirst gt $half) & (wefirst gt $half) & (held gt $half)
      let good = good & (vecmax(v(boost)*first) gt $half) & (vecmax(v(sae)*first) lt $half)
    end
    if $kind = 3
      let good = straynew eq 0
    end
    if ($kind = 2) | ($kind = 3)
      let due = $second + $wldue
      let wllater = 0
      let saelater = 0
      meas tran wllater find v(wl14) at=$&due
      let due = $second + $saedue
      meas tran saelater find v(sae) at=$&due
      let good = good & (wllater gt $half) & (saelater gt $half)
      let good = good & (vecmax(v(we)*later) lt $half) & (vecmax(v(boost)*later) lt $half)
      set good = "$&good"
    end

    * WRITE COLUMN
    if $kind ge 4
      let farq = $half
      let farqb = $half
      let nearq = $half
      let nearqb = $half
      let qend = $half
      let qontime = $half
      meas tran farq find v(xw.xc_x15_q) at=$tend
      meas tran farqb find v(xw.xc_x15_qb) at=$tend
      meas tran nearq find v(xw.xc_x14_q) at=$tend
      meas tran nearqb find v(xw.xc_x14_qb) at=$tend
      meas tran qend find v(q) at=$tend
      let far1 = (farq gt $high) & (farqb lt $low)
      let far0 = (farq lt $low) & (farqb gt $high)
      let nearzero = (nearq lt $low) & (nearqb gt $high)
    end
    if $kind = 4
      let rest = nearzero & (straynew eq 0) & (abs(qend - $qkeep*supply) lt $low)
      let newgood = rest & far$newfar
      let oldgood = rest & far$oldfar
      set newgood = "$&newgood"
      set oldgood = "$&oldgood"
    end
    if $kind = 5
      let due = $second + $qdue
      meas tran qontime find v(q) at=$&due
      let good = far1 & nearzero & (straytwo eq 0) & (qontime lt $half) & (qend lt $low)
      set good = "$&good"
    end

    * BOUNDS
    if $joint = 1
      if $setuprun = 1
        if $newgood = 1
          set setpass = $point
          set newseen = 1
        else
          set setfail = $point
          set newfail = 1
        end
      else
        if $oldgood = 1
          set holdpass = $point
          set oldseen = 1
        else
          set holdfail = $point
          set oldfail = 1
        end
      end
      echo "job $job, $search search, CLK edge $edge s, move $point ns after CLK: new level taken $newgood, old level kept $oldgood"
    else
      if $good = 1
        set top = $point
        set passseen = 1
      else
        set bottom = $point
        set failseen = 1
      end
      echo "job $job, $point ns: accesses right $good"
    end
    destroy all
  end

  * FIGURES
  * A search that never changed side found no bound inside its range.
  if $joint = 1
    if ($newseen = 0) | ($newfail = 0) | ($oldseen = 0) | ($oldfail = 0)
      echo "error: a bound of job $job lies outside its range"
      set errors = 1
    end
    let value = -$setpass
    set setup$job = "$&value"
    set hold$job = $holdpass
  else
    if ($passseen = 0) | ($failseen = 0)
      echo "error: the bound of job $job lies outside its range"
      set errors = 1
    end
    set figure$job = $top
  end
end

* RESULTS
if $errors = 1
  quit 1
end
let value = max($setup1, $setup2)
echo "setup_cen_ns = $&value"
let value = max($hold1, $hold2)
echo "hold_cen_ns = $&value"
let value = max($setup3, $setup4)
echo "setup_wen_ns = $&value"
let value = max($hold3, $hold4)
echo "hold_wen_ns = $&value"
echo "setup_a_ns = $setup5"
echo "hold_a_ns = $hold5"
let value = max($setup8, $setup9)
echo "setup_d_ns = $&value"
let value = max($hold8, $hold9)
echo "hold_d_ns = $&value"
echo "min_high_ns = $figure6"
echo "min_low_ns = $figure7"
echo "min_cycle_ns = $figure10"
let value = $qdelay*1e9
echo "clk_q_ns = $&value"
.endc
.end
