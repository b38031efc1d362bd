sense amplifier input offset, delay and hold
.option method=gear reltol=1e-4

.param dv=0.1
.param plant=0
.param fire=1
.param write=0
.param qstart=0

VDD vdd 0 {vdd}

* DATA LINES
* The lower line sits dv below VDD. A planted shift raises DLB, so the bench can check its own search.
VDL dlsource 0 PWL(0 {vdd - max(0, -dv)} 0.4n {vdd - max(0, -dv)}
+ 0.5n {(1 - write) * (vdd - max(0, -dv)) - write * 0.3} 1.2n {(1 - write) * (vdd - max(0, -dv)) - write * 0.3}
+ 1.3n {vdd - max(0, -dv)} 2.8n {vdd - max(0, -dv)}
+ 2.9n {(1 - write) * (vdd - max(0, -dv)) - write * 0.3} 3.6n {(1 - write) * (vdd - max(0, -dv)) - write * 0.3}
+ 3.7n {vdd - max(0, -dv)})
VDLB dlbsource 0 PWL(0 {vdd - max(0, dv) + plant} 1.6n {vdd - max(0, dv) + plant}
+ 1.7n {(1 - write) * (vdd - max(0, dv) + plant) - write * 0.3} 2.4n {(1 - write) * (vdd - max(0, dv) + plant) - write * 0.3}
+ 2.5n {vdd - max(0, dv) + plant} 4.0n {vdd - max(0, dv) + plant}
+ 4.1n {(1 - write) * (vdd - max(0, dv) + plant) - write * 0.3} 4.8n {(1 - write) * (vdd - max(0, dv) + plant) - write * 0.3}
+ 4.9n {vdd - max(0, dv) + plant})
RDL dlsource dl 300
RDLB dlbsource dlb 300
CDL dl 0 12f
CDLB dlb 0 12f

* SENSE ENABLE DRIVER
VSAEIN saein 0 PWL(0 0 0.3n 0 0.35n {fire * vdd} 1.8n {fire * vdd} 1.85n 0)
XDRIVE1P saeb saein vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDRIVE1N saeb saein 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDRIVE2P sae saeb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDRIVE2N sae saeb 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* SENSE AMPLIFIER AND PIN LOAD
XSA sae dl dlb q setb resetb 0 0 vdd 0 sa
CQ q 0 10f

* The latch has two stable states, so the run starts from a chosen one.
.ic v(xsa.state)={qstart * vdd} v(xsa.stateb)={(1 - qstart) * vdd} v(q)={qstart * vdd}

.control
set num_threads=1
save sae q dl dlb setb resetb
setplot const
let supply = @vdd[dc]
let half = supply / 2
let bound = 0.15
* Seven steps resolve 2.3 mV, against an offset sigma of 25 to 31 mV.
let steps = 7
let failed = 0

* OFFSET SEARCH
* Q high at the end of a trial means DL won. The load that the NAND latch puts on the StrongARM
* follows the stored state, so the threshold is found from Q low and from Q high, and once more
* from Q low with DLB raised by 20 mV, which must move it by that much. The common mode moves
* with the plant when the offset is negative, which shifts the threshold by up to 4 mV, hence
* the loose check.
* Measures land in the plot of their run, so each is carried back to const as text.
let planted = 0.02
let pass = 0
while pass < 3
  let plantnow = (pass = 2) * planted
  let qnow = (pass = 1)
  alterparam plant = $&plantnow
  alterparam qstart = $&qnow
  let low = -bound
  let high = bound
  let trial = -2
  while trial < steps
    let dvnow = (low + high) / 2
    if trial = -2
      let dvnow = low
    end
    if trial = -1
      let dvnow = high
    end
    alterparam dv = $&dvnow
    reset
    tran 5p 2n
    meas tran qend find v(q) at=1.75n
    meas tran setmin min v(setb) from=0.4n to=1.75n
    meas tran resetmin min v(resetb) from=0.4n to=1.75n
    set qtext = "$&qend"
    set settext = "$&setmin"
    set resettext = "$&resetmin"
    setplot const
    destroy all
    let qend = $qtext
    let setmin = $settext
    let resetmin = $resettext

    if setmin > half & resetmin > half
      echo "error: the StrongARM did not resolve at dv = $&dvnow V"
      let failed = 1
    end
    if trial = -2 & qend > half
      echo "error: Q ended high with DL $&bound V below DLB, so the offset lies outside the search"
      let failed = 1
    end
    if trial = -1 & qend < half
      echo "error: Q ended low with DL $&bound V above DLB, so the offset lies outside the search"
      let failed = 1
    end
    if trial >= 0
      if qend > half
        let high = dvnow
      else
        let low = dvnow
      end
    end
    let trial = trial + 1
  end
  if pass = 0
    let fromlow = (low + high) / 2
  end
  if pass = 1
    let fromhigh = (low + high) / 2
  end
  if pass = 2
    let planteddv = (low + high) / 2
  end
  let pass = pass + 1
end
alterparam plant = 0

let shift = planteddv - fromlow
if abs(shift - planted) > 0.3 * planted
  echo "error: a planted $&planted V shift moved the offset by $&shift V"
  let failed = 1
end

* DELAY AT 100 MV
alterparam dv = 0.1
alterparam qstart = 0
reset
tran 2p 2n
meas tran rise trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
set risetext = "$&rise"
setplot const
destroy all

alterparam dv = -0.1
alterparam qstart = 1
reset
tran 2p 2n
meas tran fall trig v(sae) val=$&half rise=1 targ v(q) val=$&half fall=1
set falltext = "$&fall"
setplot const
destroy all

let risedelay = $risetext * 1e12
let falldelay = $falltext * 1e12
let worstdelay = risedelay
if falldelay > risedelay
  let worstdelay = falldelay
end

* HOLD THROUGH WRITES
* SAE stays low while each data line in turn is pulled below VSS, from either stored state.
alterparam fire = 0
alterparam write = 1
let holdok = 1
let state = 0
while state < 2
  alterparam qstart = $&state
  reset
  tran 5p 5.2n
  meas tran qmax max v(q) from=0 to=5.2n
  meas tran qmin min v(q) from=0 to=5.2n
  meas tran dlmin min v(dl) from=0 to=5.2n
  meas tran dlbmin min v(dlb) from=0 to=5.2n
  set qmaxtext = "$&qmax"
  set qmintext = "$&qmin"
  set dlmintext = "$&dlmin"
  set dlbmintext = "$&dlbmin"
  setplot const
  destroy all
  let qmax = $qmaxtext
  let qmin = $qmintext
  let dlmin = $dlmintext
  let dlbmin = $dlbmintext

  if dlmin > 0 | dlbmin > 0
    echo "error: the write swing did not reach the data lines"
    let failed = 1
  end
  if state = 0 & qmax > 0.1 * supply
    let holdok = 0
  end
  if state = 1 & qmin < 0.9 * supply
    let holdok = 0
  end
  let state = state + 1
end

* FIGURES
if failed = 0
  let offsetmv = (fromlow + fromhigh) / 2 * 1000
  let historymv = (fromhigh - fromlow) / 2 * 1000
  echo "offset_mv = $&offsetmv"
  echo "history_mv = $&historymv"
end
echo "delay_ps = $&worstdelay"
echo "delay_rise_ps = $&risedelay"
echo "delay_fall_ps = $&falldelay"
echo "q_hold_ok = $&holdok"
.endc
.end
