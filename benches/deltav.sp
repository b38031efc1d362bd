Word-line underdrive: the high level of a selected word line from the row decoder on VWL
.option method=gear reltol=1e-4 klu
.param ra=1

* SOURCES
* WLEN stays high for 10 ns, long enough for VWL to settle, and the standby current is taken
* 8 ns after it falls, with RA low and with RA high. Row 15 is addressed from the start.
VDD vdd 0 {vdd}
VWLEN wlensource 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
RWLEN wlensource wlen 200
VRAPIN rapinsource 0 {ra*vdd}
RRAPIN rapinsource rapin 200
VHIGH high 0 {vdd}
RRA3 high ra3 200
RRA2 high ra2 200
RRA1 high ra1 200
RRA0 high ra0 200
CRA3 ra3 0 5f
CRA2 ra2 0 5f
CRA1 ra1 0 5f
CRA0 ra0 0 5f
CRAPIN rapin 0 5f

* ROW DECODER AND RAIL
XR ra3 ra2 ra1 ra0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd 0 rowdec
XV rapin wlen vwl vdd 0 vwl
CVWL vwl 0 4f

* WORD-LINE LOADS
* 16 cells at 0.39 fF of access gates each and 7 fF of wire, as in the timing bench
CWL0 wl0 0 13.3f
CWL1 wl1 0 13.3f
CWL2 wl2 0 13.3f
CWL3 wl3 0 13.3f
CWL4 wl4 0 13.3f
CWL5 wl5 0 13.3f
CWL6 wl6 0 13.3f
CWL7 wl7 0 13.3f
CWL8 wl8 0 13.3f
CWL9 wl9 0 13.3f
CWL10 wl10 0 13.3f
CWL11 wl11 0 13.3f
CWL12 wl12 0 13.3f
CWL13 wl13 0 13.3f
CWL14 wl14 0 13.3f
CWL15 wl15 0 13.3f

.control
set num_threads=1
save wlen wl15 vwl i(vdd)

* STANDBY WITH RA LOW
alterparam ra = 0
reset
tran 10p 22n 0 0.5n
meas tran standby_low avg i(vdd) from=20n to=22n
set standby_low = "$&standby_low"

* UNDERDRIVE ON
alterparam ra = 1
reset
tran 10p 22n 0 0.5n
let supply = @vdd[dc]
let half = supply / 2

* LEVEL
meas tran level find v(wl15) at=11.9n
meas tran rail find v(vwl) at=11.9n
let deltav = 1000 * (supply - level)
echo "deltav_mv = $&deltav"

* SETTLING
* From the word line at 50% until it stays within 10 mV of its level
let distance = abs(v(wl15) - level)
meas tran twl when v(wl15)=$&half rise=1
meas tran tsettle when distance=0.01 fall=last from=2n to=11.9n
let settle = (tsettle - twl) * 1e9
echo "settle_ns = $&settle"

* STANDBY
* The leakage of the decoder is the same either way, so the difference is what the divider adds.
meas tran standby avg i(vdd) from=20n to=22n
let standby_na = -1e9 * standby
let added_na = abs(1e9 * (standby - $standby_low))
echo "standby_na = $&standby_na"
echo "standby_added_na = $&added_na"
.endc
.end
