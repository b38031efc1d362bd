* WRITE COLUMN AND ITS READ PATH
* One data bit's write column with the macro's control, decoders, data-line precharge and sense
* amplifier. The other three mux legs of the data bit load the data lines; their bit lines sit at
* VDD, as precharged columns do. The row address ra3 to ra0, the way address ca1 and ca0, the
* write reference vref, the data d and the trim pins t0 to t2 come from the deck, and the
* parameter ra sets the underdrive pin.
.param ra=0
VRAPIN rapinsource 0 {ra*vdd}
RRAPIN rapinsource rapin 200
XC clk cen wen preb wlen csen we boost sae lopen lopenb vdd 0 ctrl
XR ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV rapin wlen vwl vdd 0 vwl
XD ca1 ca0 csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec
XW bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb dl dlb sel0 selb0 d we boost t0 t1 t2 vref vdd 0 wcol
XM1 vdd vdd dl dlb sel1 selb1 vdd 0 muxleg
XM2 vdd vdd dl dlb sel2 selb2 vdd 0 muxleg
XM3 vdd vdd dl dlb sel3 selb3 vdd 0 muxleg
XDP preb dl dlb vdd dlpre
XSA sae dl dlb q setb resetb 0 0 vdd 0 sa

* WIRES AND THE REST OF THE MACRO
* Data line: 25 um of Metal2 across the four columns to the sense amplifier, 0.13 fF/um, 3 fF.
* Every other line carries the gate charge of the three other data bits and of this bit's three
* undrawn columns, taken per unit from a 100 ps ramp at typical (0.39 fF a cell on its word line,
* 7.8 fF an SAE input, 9.4 fF of precharge gates a data bit of which 1.8 fF a column, 1.5 and
* 1.7 fF a mux leg on SEL and SELB, 3.8 fF a write driver on WE, 3.0 fF a write column on BOOST,
* 0.9 and 0.4 fF an input latch on LOPEN and LOPENB, switching together), plus the macro's wire
* (word lines 7 fF, control lines 8 fF).
CDL dl 0 3f
CDLB dlb 0 3f
CQ q 0 10f
CWL0 wl0 0 12.9f
CWL1 wl1 0 12.9f
CWL2 wl2 0 12.9f
CWL3 wl3 0 12.9f
CWL4 wl4 0 12.9f
CWL5 wl5 0 12.9f
CWL6 wl6 0 12.9f
CWL7 wl7 0 12.9f
CWL8 wl8 0 12.9f
CWL9 wl9 0 12.9f
CWL10 wl10 0 12.9f
CWL11 wl11 0 12.9f
CWL12 wl12 0 12.9f
CWL13 wl13 0 12.9f
CWL14 wl14 0 12.9f
CWL15 wl15 0 12.9f
CSAE sae 0 31.4f
CPREB preb 0 41.7f
CWE we 0 19.4f
CBOOST boost 0 17.0f
CLOPEN lopen 0 18.8f
CLOPENB lopenb 0 12.8f
CSEL0 sel0 0 12.5f
CSEL1 sel1 0 12.5f
CSEL2 sel2 0 12.5f
CSEL3 sel3 0 12.5f
CSELB0 selb0 0 13.1f
CSELB1 selb1 0 13.1f
CSELB2 selb2 0 13.1f
CSELB3 selb3 0 13.1f
CVWL vwl 0 4f
CRAPIN rapin 0 5f

* CELL PRESETS
* The far cell (row 15) holds far_q and the other fifteen rest_q, both set by the deck.
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0
.ic v(xw.xc_x0_q)={rest_q*vdd} v(xw.xc_x0_qb)={(1-rest_q)*vdd} v(xw.xc_x1_q)={rest_q*vdd} v(xw.xc_x1_qb)={(1-rest_q)*vdd} v(xw.xc_x2_q)={rest_q*vdd} v(xw.xc_x2_qb)={(1-rest_q)*vdd} v(xw.xc_x3_q)={rest_q*vdd} v(xw.xc_x3_qb)={(1-rest_q)*vdd}
.ic v(xw.xc_x4_q)={rest_q*vdd} v(xw.xc_x4_qb)={(1-rest_q)*vdd} v(xw.xc_x5_q)={rest_q*vdd} v(xw.xc_x5_qb)={(1-rest_q)*vdd} v(xw.xc_x6_q)={rest_q*vdd} v(xw.xc_x6_qb)={(1-rest_q)*vdd} v(xw.xc_x7_q)={rest_q*vdd} v(xw.xc_x7_qb)={(1-rest_q)*vdd}
.ic v(xw.xc_x8_q)={rest_q*vdd} v(xw.xc_x8_qb)={(1-rest_q)*vdd} v(xw.xc_x9_q)={rest_q*vdd} v(xw.xc_x9_qb)={(1-rest_q)*vdd} v(xw.xc_x10_q)={rest_q*vdd} v(xw.xc_x10_qb)={(1-rest_q)*vdd} v(xw.xc_x11_q)={rest_q*vdd} v(xw.xc_x11_qb)={(1-rest_q)*vdd}
.ic v(xw.xc_x12_q)={rest_q*vdd} v(xw.xc_x12_qb)={(1-rest_q)*vdd} v(xw.xc_x13_q)={rest_q*vdd} v(xw.xc_x13_qb)={(1-rest_q)*vdd} v(xw.xc_x14_q)={rest_q*vdd} v(xw.xc_x14_qb)={(1-rest_q)*vdd} v(xw.xc_x15_q)={far_q*vdd} v(xw.xc_x15_qb)={(1-far_q)*vdd}
