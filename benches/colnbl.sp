Undershoot of the drawn write column alone at the top trim code
.include $ROOT/spice/colcore.sp
.include $ROOT/spice/wcol.sp
.option method=gear reltol=1e-4 klu

* SUPPLY, TRIM AND WRITE REFERENCE
VDD vdd 0 {vdd}
VTRIM trims 0 {vdd}
RT2 trims t2 200
RT1 trims t1 200
RT0 trims t0 200
VREF vref 0 0

* CONTROL
* Edges as the macro makes them at slow, fixed at every corner: precharge off at 0.8 ns, the word
* line of row 15 and the way select up at 1.0 ns, BOOST from 1.9 to 4.7 ns, the word line down at
* 3.6 ns, WE down at 4.8 ns and precharge back at 5.2 ns. Each line comes through the output
* resistance of its driver in the macro, with a 100 ps edge, and carries that driver's wire load.
VPREB prebs 0 pwl(0 0 0.8n 0 0.9n {vdd} 5.2n {vdd} 5.3n 0)
RPREB prebs preb 300
VWL wls 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.6n {vdd} 3.7n 0)
RWL15 wls wl15 1k
VSEL sels 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.6n {vdd} 3.7n 0)
RSEL sels sel 1k
VSELB selbs 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.6n 0 3.7n {vdd})
RSELB selbs selb 1k
VWE wes 0 pwl(0 0 0.9n 0 1.0n {vdd} 4.8n {vdd} 4.9n 0)
RWE wes we 500
VBOOST boosts 0 pwl(0 0 1.9n 0 2.0n {vdd} 4.7n {vdd} 4.8n 0)
RBOOST boosts boost 500
VD ds 0 {vdd}
RD ds d 200

* IDLE WORD LINES
* Their drivers hold them low.
RWL0 0 wl0 1k
RWL1 0 wl1 1k
RWL2 0 wl2 1k
RWL3 0 wl3 1k
RWL4 0 wl4 1k
RWL5 0 wl5 1k
RWL6 0 wl6 1k
RWL7 0 wl7 1k
RWL8 0 wl8 1k
RWL9 0 wl9 1k
RWL10 0 wl10 1k
RWL11 0 wl11 1k
RWL12 0 wl12 1k
RWL13 0 wl13 1k
RWL14 0 wl14 1k

* DRAWN COLUMN
XW bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb dl dlb sel selb d we boost t0 t1 t2 vref vdd 0 wcol
XL dl dlb preb vdd 0 dataload
CDL dl 0 3f
CDLB dlb 0 3f

* DATA-LINE LOADS
* The analog configuration judges a row only on extracted netlists, so the blocks that are not
* drawn here load the data lines as the devices of theirs that touch them, at the sizes of
* spice/muxleg.sp, dlpre.sp and sa.sp: three mux legs switched off with their bit lines at VDD,
* the data-line precharge, and the sense amplifier's input pair with its tail and reset devices,
* SAE low.
.subckt dataload DL DLB PREB VDD VSS
XN1L VDD VSS DL VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP1L VDD VDD DL VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN1R VDD VSS DLB VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP1R VDD VDD DLB VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2L VDD VSS DL VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2L VDD VDD DL VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2R VDD VSS DLB VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2R VDD VDD DLB VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN3L VDD VSS DL VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP3L VDD VDD DL VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN3R VDD VSS DLB VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP3R VDD VDD DLB VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPREL DL PREB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPRER DLB PREB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPREQ DL PREB DLB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XTAIL tail VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XINL left DL tail VSS sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XINR right DLB tail VSS sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRIL left VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRIR right VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends dataload
CWL wl15 0 12.9f
CPREB preb 0 41.7f
CWE we 0 19.4f
CBOOST boost 0 17f
CSEL sel 0 12.5f
CSELB selb 0 13.1f

* START STATE
* Every cell holds 0, and row 15 is written to 1, so BLB is the side that goes negative.
.ic v(xw.xc_x0_q)=0 v(xw.xc_x0_qb)={vdd} v(xw.xc_x1_q)=0 v(xw.xc_x1_qb)={vdd} v(xw.xc_x2_q)=0 v(xw.xc_x2_qb)={vdd} v(xw.xc_x3_q)=0 v(xw.xc_x3_qb)={vdd}
.ic v(xw.xc_x4_q)=0 v(xw.xc_x4_qb)={vdd} v(xw.xc_x5_q)=0 v(xw.xc_x5_qb)={vdd} v(xw.xc_x6_q)=0 v(xw.xc_x6_qb)={vdd} v(xw.xc_x7_q)=0 v(xw.xc_x7_qb)={vdd}
.ic v(xw.xc_x8_q)=0 v(xw.xc_x8_qb)={vdd} v(xw.xc_x9_q)=0 v(xw.xc_x9_qb)={vdd} v(xw.xc_x10_q)=0 v(xw.xc_x10_qb)={vdd} v(xw.xc_x11_q)=0 v(xw.xc_x11_qb)={vdd}
.ic v(xw.xc_x12_q)=0 v(xw.xc_x12_qb)={vdd} v(xw.xc_x13_q)=0 v(xw.xc_x13_qb)={vdd} v(xw.xc_x14_q)=0 v(xw.xc_x14_qb)={vdd} v(xw.xc_x15_q)=0 v(xw.xc_x15_qb)={vdd}

.control
set num_threads=1
save v(vdd) v(blb) v(wl15) v(boost) v(xw.xc_x15_q) v(xw.xc_x15_qb)
tran 100p 7n 0 2n
meas tran boost_on when v(boost)='vdd/2' rise=1
meas tran word_off when v(wl15)='vdd/2' fall=1
meas tran far_min min v(blb) from=boost_on to=word_off
meas tran q_end find v(xw.xc_x15_q) at=7n
meas tran qb_end find v(xw.xc_x15_qb) at=7n
if q_end lt qb_end
  echo "error: the far cell was not written"
  quit 1
end
let top_far = -1000*far_min
echo "top_far_mv = $&top_far"
.endc
.end
