.subckt boost BOOST T0 T1 T2 NBL ASSIST VDD VSS
* ASSIST FLAG
XA T0 T1 T2 ASSISTB VDD VSS nor3
XAI ASSISTB ASSIST VDD VSS inv

* PLATE TIMING
* Six stages put the plates behind the clamp gate in wdrv (two stages) on both edges, so the
* plates fall only once the clamp is open and rise only once it has closed again.
XD1 BOOST BD1 VDD VSS inv
XD2 BD1 BD2 VDD VSS inv
XD3 BD2 BD3 VDD VSS inv
XD4 BD3 BD4 VDD VSS inv
XD5 BD4 BD5 VDD VSS inv
XD6 BD5 BD VDD VSS inv wn=0.6u wp=1.2u   $ drives seven keeper gates and three plate drivers

* PLATE DRIVERS
* the width follows the unit count, so every weight sees the same edge
XP0 BD T0 PLATE0 VDD VSS nand2 wn=0.3u wp=0.3u
XP1 BD T1 PLATE1 VDD VSS nand2 wn=0.6u wp=0.6u
XP2 BD T2 PLATE2 VDD VSS nand2 wn=1.2u wp=1.2u

* UNITS
* Two 1.5 um MIMs in series give about 1.8 fF. The side was set on the extracted column, whose
* written bit line, data line and NBL come to about 51 fF: the far cell then sees about 140 mV at
* slow, and 120 mV would still be met with about 15 fF more. Each midpoint is
* held at VDD by a PMOS outside the boost, so it swings from VDD to about VDD/2 and never
* forward-biases a junction.
XU0T NBL M0 cap_cmim w=1.5u l=1.5u
XU0B M0 PLATE0 cap_cmim w=1.5u l=1.5u
MK0 M0 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ DC path only, minimum so its drain barely loads M0

XU1T NBL M1 cap_cmim w=1.5u l=1.5u
XU1B M1 PLATE1 cap_cmim w=1.5u l=1.5u
MK1 M1 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0
XU2T NBL M2 cap_cmim w=1.5u l=1.5u
XU2B M2 PLATE1 cap_cmim w=1.5u l=1.5u
MK2 M2 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0

XU3T NBL M3 cap_cmim w=1.5u l=1.5u
XU3B M3 PLATE2 cap_cmim w=1.5u l=1.5u
MK3 M3 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0
XU4T NBL M4 cap_cmim w=1.5u l=1.5u
XU4B M4 PLATE2 cap_cmim w=1.5u l=1.5u
MK4 M4 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0
XU5T NBL M5 cap_cmim w=1.5u l=1.5u
XU5B M5 PLATE2 cap_cmim w=1.5u l=1.5u
MK5 M5 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0
XU6T NBL M6 cap_cmim w=1.5u l=1.5u
XU6B M6 PLATE2 cap_cmim w=1.5u l=1.5u
MK6 M6 BD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ same as MK0
.ends boost
