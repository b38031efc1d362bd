.subckt vwl RA WLEN VWL VDD VSS
* ENABLE
* EN swings to VWL, so the tracking devices see the word line's own gate drive.
XEN RA WLEN ENB VDD VSS nand2 wn=0.15u wp=0.15u   $ minimum, since every fF on WLEN delays the word line
XENI ENB EN VWL VSS inv

* HEADERS
MHS VWL RA VDD VDD sg13_lv_pmos w=32u l=0.13u ad=10.88p as=10.88p pd=64.68u ps=64.68u   $ 32 drivers' width, since 8u cost 26 mV of read split at slow with RA low
MHW VWL VSS VDD VDD sg13_lv_pmos w=1.3u l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u   $ sets DeltaV against the pull-down at slow

* RESERVOIR
* A selected word line charges from this cap rather than through the weak header, which alone
* slowed its rise at slow by about 200 ps.
XCR VWL VSS cap_cmim w=10u l=10u   $ about 150 fF, under the drivers' strip on the top metals

* TRACKING PULL-DOWN
* Access devices of the cell, on only while RA and WLEN are both high. With the gate at VWL each
* one carries the current of a selected cell's access device, so DeltaV follows the cell's NMOS
* against the header's PMOS. Four of them keep the mismatch of DeltaV near 9 mV at slow.
MT0 VWL EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
MT1 VWL EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
MT2 VWL EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
MT3 VWL EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends vwl
