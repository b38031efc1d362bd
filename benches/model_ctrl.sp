Read timing of the control block, CLK to WLEN and WLEN to SAE, loaded by the decoders and a sense amplifier
.option method=gear reltol=1e-4 klu

* SOURCES
* The clock and the static inputs are those of the access bench, so the second edge at 25 ns
* starts a read in the same state of the timing chain.
VDD vdd 0 {vdd}
VCLK clksource 0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
RCLK clksource clk 200
VHIGH high 0 {vdd}
VLOW low 0 0
RCEN high cen 200
RWEN low wen 200
RRA3 high ra3 200
RRA2 high ra2 200
RRA1 high ra1 200
RRA0 high ra0 200
RCA1 low ca1 200
RCA0 low ca0 200
CCEN cen 0 5f
CWEN wen 0 5f
CRA3 ra3 0 5f
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CRA0 ra0 0 5f
CCA1 ca1 0 5f
CCA0 ca0 0 5f

* CONTROL
XC clk cen wen preb wlen csen we boost sae lopen lopenb vdd 0 ctrl

* NEXT STAGES
* The data lines of the sense amplifier hold a full split, so it resolves as in a read.
XR ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV 0 wlen vwl vdd 0 vwl
XD ca1 ca0 csen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec
XSA sae dl dlb q setb resetb 0 0 vdd 0 sa
RDL high dl 200
RDLB low dlb 200
XP preb bl blb vdd precharge
XDP preb pdl pdlb vdd dlpre
RBL high bl 200
RBLB high blb 200
RPDL high pdl 200
RPDLB high pdlb 200
XLA lopen lopenb low latched vdd 0 inlatch

* LOADS OF THE REST OF THE MACRO
* As in the access bench: the three other data bits, this bit's undrawn columns and the wires.
* WE and BOOST carry the one write column's gates as well (3.8 and 3.0 fF).
CDL dl 0 3f
CDLB dlb 0 3f
CQ q 0 10f
CSAE sae 0 31.4f
CPREB preb 0 41.7f
CWE we 0 23.2f
CBOOST boost 0 20.0f
CLOPEN lopen 0 18.8f
CLOPENB lopenb 0 12.8f
CLATCHED latched 0 5f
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
CSEL0 sel0 0 12.5f
CSEL1 sel1 0 12.5f
CSEL2 sel2 0 12.5f
CSEL3 sel3 0 12.5f
CSELB0 selb0 0 13.1f
CSELB1 selb1 0 13.1f
CSELB2 selb2 0 13.1f
CSELB3 selb3 0 13.1f
.ic v(xc.act)=0 v(xc.s1)={vdd} v(xc.m2)={vdd} v(xc.m1)=0

.control
set num_threads=1
save clk wlen sae we boost
tran 100p 37n 0 2n uic
let supply = @vdd[dc]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
meas tran tclk when v(clk)=$&half rise=1 td=23n
meas tran twlen when v(wlen)=$&half rise=1 td=23n
meas tran tsae when v(sae)=$&half rise=1 td=23n
meas tran twlenlow when v(wlen)=$&low rise=1 td=23n
meas tran twlenhigh when v(wlen)=$&high rise=1 td=23n
meas tran tsaelow when v(sae)=$&low rise=1 td=23n
meas tran tsaehigh when v(sae)=$&high rise=1 td=23n
meas tran wepeak max v(we) from=23n to=37n
meas tran boostpeak max v(boost) from=23n to=37n
let clk_wlen_ns = (twlen - tclk) * 1e9
let wlen_sae_ns = (tsae - twlen) * 1e9
let wlen_edge_ns = (twlenhigh - twlenlow) * 1e9
let sae_edge_ns = (tsaehigh - tsaelow) * 1e9
if wepeak gt half
  echo "error: WE rose during the read"
end
if boostpeak gt half
  echo "error: BOOST rose during the read"
end
echo "vdd_v = $&supply"
echo "clk_wlen_ns = $&clk_wlen_ns"
echo "wlen_sae_ns = $&wlen_sae_ns"
echo "wlen_edge_ns = $&wlen_edge_ns"
echo "sae_edge_ns = $&sae_edge_ns"
.endc
.end
