Array standby leakage with the spare column, 16 rows by 17 columns holding a checkerboard

* COLUMN OF 16 CELLS
.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS odd=0
X0 BL BLB WL0 VDD VSS bitcell
X1 BL BLB WL1 VDD VSS bitcell
X2 BL BLB WL2 VDD VSS bitcell
X3 BL BLB WL3 VDD VSS bitcell
X4 BL BLB WL4 VDD VSS bitcell
X5 BL BLB WL5 VDD VSS bitcell
X6 BL BLB WL6 VDD VSS bitcell
X7 BL BLB WL7 VDD VSS bitcell
X8 BL BLB WL8 VDD VSS bitcell
X9 BL BLB WL9 VDD VSS bitcell
X10 BL BLB WL10 VDD VSS bitcell
X11 BL BLB WL11 VDD VSS bitcell
X12 BL BLB WL12 VDD VSS bitcell
X13 BL BLB WL13 VDD VSS bitcell
X14 BL BLB WL14 VDD VSS bitcell
X15 BL BLB WL15 VDD VSS bitcell
.ic v(x0.q)={odd*vdd} v(x0.qb)={(1-odd)*vdd} v(x1.q)={(1-odd)*vdd} v(x1.qb)={odd*vdd} v(x2.q)={odd*vdd} v(x2.qb)={(1-odd)*vdd} v(x3.q)={(1-odd)*vdd} v(x3.qb)={odd*vdd}
.ic v(x4.q)={odd*vdd} v(x4.qb)={(1-odd)*vdd} v(x5.q)={(1-odd)*vdd} v(x5.qb)={odd*vdd} v(x6.q)={odd*vdd} v(x6.qb)={(1-odd)*vdd} v(x7.q)={(1-odd)*vdd} v(x7.qb)={odd*vdd}
.ic v(x8.q)={odd*vdd} v(x8.qb)={(1-odd)*vdd} v(x9.q)={(1-odd)*vdd} v(x9.qb)={odd*vdd} v(x10.q)={odd*vdd} v(x10.qb)={(1-odd)*vdd} v(x11.q)={(1-odd)*vdd} v(x11.qb)={odd*vdd}
.ic v(x12.q)={odd*vdd} v(x12.qb)={(1-odd)*vdd} v(x13.q)={(1-odd)*vdd} v(x13.qb)={odd*vdd} v(x14.q)={odd*vdd} v(x14.qb)={(1-odd)*vdd} v(x15.q)={(1-odd)*vdd} v(x15.qb)={odd*vdd}
.ends column

* SUPPLIES
VDD vdd 0 {vdd}
VPRE pre 0 {vdd}
VOFF off 0 0

* BIT LINES HELD AT VDD
RBL0 pre bl0 100
RBLB0 pre blb0 100
RBL1 pre bl1 100
RBLB1 pre blb1 100
RBL2 pre bl2 100
RBLB2 pre blb2 100
RBL3 pre bl3 100
RBLB3 pre blb3 100
RBL4 pre bl4 100
RBLB4 pre blb4 100
RBL5 pre bl5 100
RBLB5 pre blb5 100
RBL6 pre bl6 100
RBLB6 pre blb6 100
RBL7 pre bl7 100
RBLB7 pre blb7 100
RBL8 pre bl8 100
RBLB8 pre blb8 100
RBL9 pre bl9 100
RBLB9 pre blb9 100
RBL10 pre bl10 100
RBLB10 pre blb10 100
RBL11 pre bl11 100
RBLB11 pre blb11 100
RBL12 pre bl12 100
RBLB12 pre blb12 100
RBL13 pre bl13 100
RBLB13 pre blb13 100
RBL14 pre bl14 100
RBLB14 pre blb14 100
RBL15 pre bl15 100
RBLB15 pre blb15 100
RBL16 pre bl16 100
RBLB16 pre blb16 100

* WORD LINES HELD LOW
RWL0 off wl0 100
RWL1 off wl1 100
RWL2 off wl2 100
RWL3 off wl3 100
RWL4 off wl4 100
RWL5 off wl5 100
RWL6 off wl6 100
RWL7 off wl7 100
RWL8 off wl8 100
RWL9 off wl9 100
RWL10 off wl10 100
RWL11 off wl11 100
RWL12 off wl12 100
RWL13 off wl13 100
RWL14 off wl14 100
RWL15 off wl15 100

* ARRAY
XC0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0
XC15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=1
XC16 bl16 blb16 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column odd=0

.control
set num_threads=1
tran 100p 20n
meas tran supply avg i(VDD) from=10n to=20n
meas tran precharge avg i(VPRE) from=10n to=20n
let vdd_ua = -supply * 1e6
let bl_ua = -precharge * 1e6
* Bit-line leakage through the access devices is array standby current too, so array_ua is the sum.
let array_ua = vdd_ua + bl_ua
echo "vdd_ua = $&vdd_ua"
echo "bl_ua = $&bl_ua"
echo "array_ua = $&array_ua"
.endc

.end
