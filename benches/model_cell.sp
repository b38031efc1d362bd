Standby current of one cell holding each value, bit lines at VDD and the word line low
.option method=gear reltol=1e-4 klu

* SOURCES
* Each cell has its own supply and bit-line source, so its current is read alone. Bit-line
* leakage through the access devices counts as standby current, as in the leakage bench.
VDD1 vdd1 0 {vdd}
VPRE1 pre1 0 {vdd}
VDD0 vdd0 0 {vdd}
VPRE0 pre0 0 {vdd}
VOFF off 0 0

* CELLS
X1 bl1 blb1 wl1 vdd1 0 bitcell
RBL1 pre1 bl1 100
RBLB1 pre1 blb1 100
RWL1 off wl1 100
X0 bl0 blb0 wl0 vdd0 0 bitcell
RBL0 pre0 bl0 100
RBLB0 pre0 blb0 100
RWL0 off wl0 100
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}

.control
set num_threads=1
tran 100p 20n
let supply = @vdd1[dc]
meas tran supplyone avg i(VDD1) from=10n to=20n
meas tran lineone avg i(VPRE1) from=10n to=20n
meas tran supplyzero avg i(VDD0) from=10n to=20n
meas tran linezero avg i(VPRE0) from=10n to=20n
meas tran qone find v(x1.q) at=20n
meas tran qzero find v(x0.q) at=20n
let leak_one_na = -(supplyone + lineone) * 1e9
let leak_zero_na = -(supplyzero + linezero) * 1e9
if qone lt 0.9 * supply | qzero gt 0.1 * supply
  echo "error: a cell lost its value"
end
echo "leak_one_na = $&leak_one_na"
echo "leak_zero_na = $&leak_zero_na"
.endc
.end
