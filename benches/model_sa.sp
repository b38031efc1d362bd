Sense amplifier delay from SAE to Q with the read's split on the data lines, Q loaded with 10 fF
.option method=gear reltol=1e-4 klu

* SOURCES
* From the control, decoder and access runs: sae_edge_ns is the 20-80% edge of SAE, develop_ns
* the time from the word line to SAE, and split_mv the weakest cell's split at SAE. SAE rises
* through its midpoint at 10 ns. The low data line falls from VDD over develop_ns and reaches
* VDD less the split at that midpoint.
VDD vdd 0 {vdd}
VSAE saesource 0 pwl(0 0 {10n - sae_edge_ns * 0.5n / 0.6} 0 {10n + sae_edge_ns * 0.5n / 0.6} {vdd})
RSAE saesource sae 200
VHIGH high 0 {vdd}
VFALL fallsource 0 pwl(0 {vdd} {10n - develop_ns * 1n} {vdd} 10n {vdd - split_mv * 1m})

* SENSE AMPLIFIERS
* XS1 reads 1 (DL high) and XS0 reads 0, each starting from the opposite value on Q.
XS1 sae dl1 dlb1 q1 setb1 resetb1 0 0 vdd 0 sa
RDL1 high dl1 200
RDLB1 fallsource dlb1 200
XS0 sae dl0 dlb0 q0 setb0 resetb0 0 0 vdd 0 sa
RDL0 fallsource dl0 200
RDLB0 high dlb0 200
CDL1 dl1 0 3f
CDLB1 dlb1 0 3f
CDL0 dl0 0 3f
CDLB0 dlb0 0 3f
CQ1 q1 0 10f
CQ0 q0 0 10f
.ic v(xs1.state)=0 v(xs1.stateb)={vdd} v(xs1.qb)={vdd} v(q1)=0
.ic v(xs0.state)={vdd} v(xs0.stateb)=0 v(xs0.qb)=0 v(q0)={vdd}
.ic v(setb1)={vdd} v(resetb1)={vdd} v(setb0)={vdd} v(resetb0)={vdd}

.control
set num_threads=1
save sae q1 q0
tran 20p 14n 0 0.5n uic
let supply = @vdd[dc]
let half = supply / 2
meas tran tsae when v(sae)=$&half rise=1
meas tran tone when v(q1)=$&half rise=1
meas tran tzero when v(q0)=$&half fall=1
meas tran onestart find v(q1) at=9n
meas tran zerostart find v(q0) at=9n
meas tran oneend find v(q1) at=14n
meas tran zeroend find v(q0) at=14n
let sae_q_one_ns = (tone - tsae) * 1e9
let sae_q_zero_ns = (tzero - tsae) * 1e9
if onestart gt 0.1 * supply | oneend lt 0.9 * supply
  echo "error: Q of the read of 1 did not go from 0 to 1"
end
if zerostart lt 0.9 * supply | zeroend gt 0.1 * supply
  echo "error: Q of the read of 0 did not go from 1 to 0"
end
echo "sae_q_one_ns = $&sae_q_one_ns"
echo "sae_q_zero_ns = $&sae_q_zero_ns"
.endc
.end
