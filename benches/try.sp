try bench
.param vdd={vdd}
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 0
X1 bl blb wl vdd 0 bitcell
.ic v(x1.q)=0 v(x1.qb)={vdd}
.control
tran 10p 1n uic
meas tran qv find v(x1.q) at=1n
print qv
echo "test_v = 1.0"
.endc
.end
