Row and column decode, one-hot check over all 64 addresses
* reltol 1e-3 gives the same errors and addresses as 1e-4 at typical and slow (doc/run_time.md)
.option method=gear reltol=1e-3 klu

* ROW OF SIXTEEN CELLS
.subckt row WL BL BLB VDD VSS
X0 BL BLB WL VDD VSS bitcell
X1 BL BLB WL VDD VSS bitcell
X2 BL BLB WL VDD VSS bitcell
X3 BL BLB WL VDD VSS bitcell
X4 BL BLB WL VDD VSS bitcell
X5 BL BLB WL VDD VSS bitcell
X6 BL BLB WL VDD VSS bitcell
X7 BL BLB WL VDD VSS bitcell
X8 BL BLB WL VDD VSS bitcell
X9 BL BLB WL VDD VSS bitcell
X10 BL BLB WL VDD VSS bitcell
X11 BL BLB WL VDD VSS bitcell
X12 BL BLB WL VDD VSS bitcell
X13 BL BLB WL VDD VSS bitcell
X14 BL BLB WL VDD VSS bitcell
X15 BL BLB WL VDD VSS bitcell
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)={vdd} v(x3.qb)=0
.ic v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)={vdd} v(x5.qb)=0 v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)={vdd} v(x7.qb)=0
.ic v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)={vdd} v(x9.qb)=0 v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)={vdd} v(x11.qb)=0
.ic v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)={vdd} v(x15.qb)=0
.ends row

* SOURCES
* Address k is applied at k times 4 ns, each bit a square wave at half the rate of the one below,
* and both enables pulse from 1.1 to 2.6 ns into every period.
VDD vdd 0 {vdd}
VCA0 ca0source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
VCA1 ca1source 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
VRA0 ra0source 0 pulse(0 {vdd} 16n 100p 100p 15.9n 32n)
VRA1 ra1source 0 pulse(0 {vdd} 32n 100p 100p 31.9n 64n)
VRA2 ra2source 0 pulse(0 {vdd} 64n 100p 100p 63.9n 128n)
VRA3 ra3source 0 pulse(0 {vdd} 128n 100p 100p 127.9n 256n)
VEN ensource 0 pulse(0 {vdd} 1n 100p 100p 1.4n 4n)
RCA0 ca0source ca0 200
RCA1 ca1source ca1 200
RRA0 ra0source ra0 200
RRA1 ra1source ra1 200
RRA2 ra2source ra2 200
RRA3 ra3source ra3 200
RWLEN ensource wlen 200
RCSEN ensource csen 200
CCA0 ca0 0 5f
CCA1 ca1 0 5f
CRA0 ra0 0 5f
CRA1 ra1 0 5f
CRA2 ra2 0 5f
CRA3 ra3 0 5f

* DECODERS
XRD ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV 0 wlen vwl vdd 0 vwl
XCD ca1 ca0 csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec

* WORD-LINE LOADS
* Bit lines are held at VDD, as in a precharged array.
VPRE pre 0 {vdd}
RBL pre bl 20
RBLB pre blb 20
CBL bl 0 1p
CBLB blb 0 1p
XR0 wl0 bl blb vdd 0 row
XR1 wl1 bl blb vdd 0 row
XR2 wl2 bl blb vdd 0 row
XR3 wl3 bl blb vdd 0 row
XR4 wl4 bl blb vdd 0 row
XR5 wl5 bl blb vdd 0 row
XR6 wl6 bl blb vdd 0 row
XR7 wl7 bl blb vdd 0 row
XR8 wl8 bl blb vdd 0 row
XR9 wl9 bl blb vdd 0 row
XR10 wl10 bl blb vdd 0 row
XR11 wl11 bl blb vdd 0 row
XR12 wl12 bl blb vdd 0 row
XR13 wl13 bl blb vdd 0 row
XR14 wl14 bl blb vdd 0 row
XR15 wl15 bl blb vdd 0 row
CWL0 wl0 0 7f
CWL1 wl1 0 7f
CWL2 wl2 0 7f
CWL3 wl3 0 7f
CWL4 wl4 0 7f
CWL5 wl5 0 7f
CWL6 wl6 0 7f
CWL7 wl7 0 7f
CWL8 wl8 0 7f
CWL9 wl9 0 7f
CWL10 wl10 0 7f
CWL11 wl11 0 7f
CWL12 wl12 0 7f
CWL13 wl13 0 7f
CWL14 wl14 0 7f
CWL15 wl15 0 7f

* SELECT LOADS
* Four mux legs on every select, one a slice, and the 8 fF control wire of the macro.
XM00 bl blb bl blb sel0 selb0 vdd 0 muxleg
XM01 bl blb bl blb sel0 selb0 vdd 0 muxleg
XM02 bl blb bl blb sel0 selb0 vdd 0 muxleg
XM03 bl blb bl blb sel0 selb0 vdd 0 muxleg
XM10 bl blb bl blb sel1 selb1 vdd 0 muxleg
XM11 bl blb bl blb sel1 selb1 vdd 0 muxleg
XM12 bl blb bl blb sel1 selb1 vdd 0 muxleg
XM13 bl blb bl blb sel1 selb1 vdd 0 muxleg
XM20 bl blb bl blb sel2 selb2 vdd 0 muxleg
XM21 bl blb bl blb sel2 selb2 vdd 0 muxleg
XM22 bl blb bl blb sel2 selb2 vdd 0 muxleg
XM23 bl blb bl blb sel2 selb2 vdd 0 muxleg
XM30 bl blb bl blb sel3 selb3 vdd 0 muxleg
XM31 bl blb bl blb sel3 selb3 vdd 0 muxleg
XM32 bl blb bl blb sel3 selb3 vdd 0 muxleg
XM33 bl blb bl blb sel3 selb3 vdd 0 muxleg
CSEL0 sel0 0 8f
CSEL1 sel1 0 8f
CSEL2 sel2 0 8f
CSEL3 sel3 0 8f
CSELB0 selb0 0 8f
CSELB1 selb1 0 8f
CSELB2 selb2 0 8f
CSELB3 selb3 0 8f

.control
set num_threads=1
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
tran 50p 256n 0 2n uic
linearize
let half = @vdd[dc] / 2

* ONE-HOT COUNT
* The grid is 50 ps, so address k is sampled at index 80 k + 37, the middle of its enable pulse.
let errors = 0
let good = 0
let lowworst = 0
let highworst = 2 * half
let row = 0
while row lt 16
  let column = 0
  while column lt 4
    let sample = 80 * (4 * row + column) + 37
    let wrong = 0
    let line = 0
    while line lt 16
      set name = "wl$&line"
      let level = {$name}[$&sample]
      if line = row
        let wrong = wrong + (level lt half)
        let highworst = highworst - (level lt highworst) * (highworst - level)
      else
        let wrong = wrong + (level gt half)
        let lowworst = lowworst + (level gt lowworst) * (level - lowworst)
      end
      let line = line + 1
    end
    let line = 0
    while line lt 4
      set name = "sel$&line"
      let level = {$name}[$&sample]
      set name = "selb$&line"
      let levelb = {$name}[$&sample]
      if line = column
        let wrong = wrong + (level lt half) + (levelb gt half)
        let highworst = highworst - (level lt highworst) * (highworst - level)
        let lowworst = lowworst + (levelb gt lowworst) * (levelb - lowworst)
      else
        let wrong = wrong + (level gt half) + (levelb lt half)
        let lowworst = lowworst + (level gt lowworst) * (level - lowworst)
        let highworst = highworst - (levelb lt highworst) * (highworst - levelb)
      end
      let line = line + 1
    end
    if wrong gt 0
      echo "row $&row, way $&column: $&wrong wrong lines"
    end
    let errors = errors + wrong
    let good = good + (wrong = 0)
    let column = column + 1
  end
  let row = row + 1
end
echo "onehot_errors = $&errors"
echo "addresses_ok = $&good"
echo "low_worst_v = $&lowworst"
echo "high_worst_v = $&highworst"
.endc
.end
