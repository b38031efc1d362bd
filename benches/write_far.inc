* ONE WRITE OF 1 TO THE FAR CELL
* One rising CLK edge at 0.5 ns starts a write of 1 to row 15, way 0. CLK then stays high, since
* the access is self-timed.
VCLK clks 0 pwl(0 0 0.5n 0 0.6n {vdd})
RCLK clks clk 200
VCEN cens 0 {vdd}
RCEN cens cen 200
VWEN wens 0 {vdd}
RWEN wens wen 200
VRA ras 0 {vdd}
RRA3 ras ra3 200
RRA2 ras ra2 200
RRA1 ras ra1 200
RRA0 ras ra0 200
VCA cas 0 0
RCA1 cas ca1 200
RCA0 cas ca0 200
VD ds 0 {vdd}
RD ds d 200
