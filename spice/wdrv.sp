.subckt wdrv D WE BOOST ASSIST DL DLB NBL VREF VDD VSS
* DATA DECODE
XID D DB VDD VSS inv wn=0.3u wp=0.6u   $ one gate
XN1 WE D W1B VDD VSS nand2 wn=0.6u wp=0.6u   $ low while writing 1
XN0 WE DB W0B VDD VSS nand2 wn=0.6u wp=0.6u  $ low while writing 0

* PULL-UPS
MPU1 DL W1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ holds the high side against half-selected leakage
MPU0 DLB W0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MPU1

* PULL-DOWN GATES
* These inverters return to NBL rather than VSS. A pull-down whose gate rested at VSS would turn
* on once NBL went below VSS and feed the pull-up's current into the boosted node.
MGP1 G1 W1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ turns the pull-down on within 50 ps
MGN1 G1 W1B NBL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the gate at NBL
MGP0 G0 W0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as MGP1
MGN0 G0 W0B NBL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ same as MGN1

* PULL-DOWNS
MPD1 DLB G1 NBL VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ discharges 30 fF of bit and data line in 0.3 ns through the mux
MPD0 DL G0 NBL VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ same as MPD1

* RECLAMP
* The clamp closes again about 0.4 ns after the plates fall at slow. A cell that has not flipped yet
* pushes its current into the floating NBL, and a longer float cost code 1 more margin than its
* unit gave back (nine stages still did at slow). Seven stages track the bank's six-stage plate
* chain over the corners.
XR1 BOOST R1 VDD VSS inv
XR2 R1 R2 VDD VSS inv
XR3 R2 R3 VDD VSS inv
XR4 R3 R4 VDD VSS inv
XR5 R4 R5 VDD VSS inv
XR6 R5 R6 VDD VSS inv
XR7 R6 EARLY VDD VSS inv

* CLAMP
* VREF is the low reference of the write, VSS in the array; the write-margin bench raises it.
* The clamp opens only while BOOST is high and a code is set, so at code 0 its falling gate never
* couples NBL below VSS.
XCN BOOST ASSIST EARLY CLOB VDD VSS nand3 wn=0.9u wp=0.3u   $ three in series; with 0.45u CLOB took 0.4 ns to fall at slow and never fell at 0.7 V

XCI CLOB CLO VDD VSS inv wn=0.3u wp=0.6u   $ one PMOS gate of 0.6u
XCD1 CLOB CD1 VDD VSS inv
XCD2 CD1 CD2 VDD VSS inv
XCD3 CD2 CLOD VDD VSS inv
XCS CLOB CLOD CLS VDD VSS nor2

* The gate is first pulled to VSS while NBL is still clamped, so its charge goes to VSS and not
* into the floating NBL. Two gates later MCGN hands it to NBL, before the plates fall, and it then
* follows NBL down so the open clamp stays off.
MCGP CLG CLO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ closes the clamp within 50 ps at the end of the window
MCGS CLG CLS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ empties the gate within 20 ps, during the pulse CLS (about three gates)
MCGN CLG CLOD NBL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the gate at NBL through the boost
MCL1 NBL CLG VREF VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ with the pull-down, sets the write speed once VREF is raised
MCL2 NBL CLG VREF VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ second finger of MCL1
.ends wdrv
