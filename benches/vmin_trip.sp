Static write trip of the bit cell with shifted devices, writing 1 as the column benches do
.option method=gear reltol=1e-4
.param vstop=-0.5 tramp=200n

* SUPPLY AND WORD LINE
VDD vdd 0 {vdd}
VWL wldrive 0 {vdd}
RWL wldrive wl 200

* BIT LINES
* BLB ramps from VDD to vstop at 8 to 9 mV/ns, slow against the cell's own time constants.
VBL bldrive 0 {vdd}
RBL bldrive bl 300
CBL bl 0 33f
VBLB blbdrive 0 pwl(0 {vdd} 2n {vdd} {2n+tramp} {vstop})
RBLB blbdrive blb 300
CBLB blb 0 33f

* CELL, STORING 0
* The devices and their sizes are those of spice/bitcell.sp. Each takes its four shifts from the
* parameters that the bench script writes.
XPUQ q qb vdd vdd vmin_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.051p pd=0.98u ps=0.98u vth={pull_up_q_vth} mobility={pull_up_q_mobility} dw={pull_up_q_width} dl={pull_up_q_length} $ the cell's pull-up, as in bitcell.sp
XPDQ q qb 0 0 vmin_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u vth={pull_down_q_vth} mobility={pull_down_q_mobility} dw={pull_down_q_width} dl={pull_down_q_length} $ the cell's pull-down, as in bitcell.sp
XAXQ bl wl q 0 vmin_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u vth={access_q_vth} mobility={access_q_mobility} dw={access_q_width} dl={access_q_length} $ the cell's access device, as in bitcell.sp
XPUQB qb q vdd vdd vmin_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.051p pd=0.98u ps=0.98u vth={pull_up_qb_vth} mobility={pull_up_qb_mobility} dw={pull_up_qb_width} dl={pull_up_qb_length} $ the cell's pull-up, as in bitcell.sp
XPDQB qb q 0 0 vmin_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u vth={pull_down_qb_vth} mobility={pull_down_qb_mobility} dw={pull_down_qb_width} dl={pull_down_qb_length} $ the cell's pull-down, as in bitcell.sp
XAXQB blb wl qb 0 vmin_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u vth={access_qb_vth} mobility={access_qb_mobility} dw={access_qb_width} dl={access_qb_length} $ the cell's access device, as in bitcell.sp
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(blb) v(q) v(qb)
tran 20p 204n

* START STATE
meas tran qstart find v(q) at=1.5n
meas tran qbstart find v(qb) at=1.5n
if qbstart - qstart < 0.5
  echo "error: the cell does not hold 0 with the word line on, no static trip"
  quit 1
end

* TRIP
* The flip is found from the end state first, so that a cell that never flips stops here and
* not on a failed measure.
meas tran qend find v(q) at=204n
meas tran qbend find v(qb) at=204n
if qend - qbend < 0.5
  echo "error: the cell did not flip with BLB down to the end of the ramp"
  quit 1
end
meas tran tflip when v(q)=v(qb) cross=1
meas tran trip find v(blb) at=tflip
let trip_mv = 1000*trip
echo "static_trip_mv = $&trip_mv"
.endc
.end
