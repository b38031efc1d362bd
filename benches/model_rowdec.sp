Word-line delay of the row decoder from WLEN, loaded by the write column and the rest of the row
.option method=gear reltol=1e-4 klu

* SOURCES
* WLEN rises at 5 ns with the 20-80% edge that the control block gives it (wlen_edge_ns, from the
* control run). Row 15 is addressed from the start, as the latches hold it before the edge.
VDD vdd 0 {vdd}
VWLEN wlensource 0 pwl(0 0 5n 0 {5n + wlen_edge_ns * 1n / 0.6} {vdd})
RWLEN wlensource wlen 200
VHIGH high 0 {vdd}
VLOW low 0 0
RRA3 high ra3 200
RRA2 high ra2 200
RRA1 high ra1 200
RRA0 high ra0 200
CRA3 ra3 0 5f
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CRA0 ra0 0 5f

* ROW DECODER
XR ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV 0 wlen vwl vdd 0 vwl

* WORD-LINE LOADS
* The write column is the one drawn, with its bit lines precharged until 4 ns, its mux leg off
* and no write. Each word line also carries the other columns' cells and the wire, as in the
* access bench.
VPREB prebsource 0 pwl(0 0 3.9n 0 4n {vdd})
RPREB prebsource preb 200
RSEL low sel 200
RSELB high selb 200
RD low d 200
RWE low we 200
RBOOST low boost 200
RDL high dl 200
RDLB high dlb 200
XW bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb dl dlb sel selb d we boost low low low low vdd 0 wcol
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

* CELL PRESETS
* The far cell holds 1 and the other fifteen 0, as in the access bench's read of 1.
.ic v(xw.xc_x0_q)=0 v(xw.xc_x0_qb)={vdd} v(xw.xc_x1_q)=0 v(xw.xc_x1_qb)={vdd} v(xw.xc_x2_q)=0 v(xw.xc_x2_qb)={vdd} v(xw.xc_x3_q)=0 v(xw.xc_x3_qb)={vdd}
.ic v(xw.xc_x4_q)=0 v(xw.xc_x4_qb)={vdd} v(xw.xc_x5_q)=0 v(xw.xc_x5_qb)={vdd} v(xw.xc_x6_q)=0 v(xw.xc_x6_qb)={vdd} v(xw.xc_x7_q)=0 v(xw.xc_x7_qb)={vdd}
.ic v(xw.xc_x8_q)=0 v(xw.xc_x8_qb)={vdd} v(xw.xc_x9_q)=0 v(xw.xc_x9_qb)={vdd} v(xw.xc_x10_q)=0 v(xw.xc_x10_qb)={vdd} v(xw.xc_x11_q)=0 v(xw.xc_x11_qb)={vdd}
.ic v(xw.xc_x12_q)=0 v(xw.xc_x12_qb)={vdd} v(xw.xc_x13_q)=0 v(xw.xc_x13_qb)={vdd} v(xw.xc_x14_q)=0 v(xw.xc_x14_qb)={vdd} v(xw.xc_x15_q)={vdd} v(xw.xc_x15_qb)=0

.control
set num_threads=1
save wlen wl14 wl15
tran 20p 8n 0 0.5n uic
let supply = @vdd[dc]
let half = supply / 2
meas tran twlen when v(wlen)=$&half rise=1
meas tran twl when v(wl15)=$&half rise=1
meas tran otherpeak max v(wl14) from=4.5n to=8n
let wlen_wl_ns = (twl - twlen) * 1e9
if otherpeak gt half
  echo "error: word line 14 rose with word line 15"
end
echo "wlen_wl_ns = $&wlen_wl_ns"
.endc
.end
