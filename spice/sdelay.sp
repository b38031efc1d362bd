.subckt sdelay IN OUT VDD VSS
* Long-channel stages set the delay, so it does not hang on wire loads. Seven stages of 0.5 um give
* about 1.1 ns at typical, the time the far cell needs for a full split.
X1 IN N1 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X2 N1 N2 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X3 N2 N3 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X4 N3 N4 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X5 N4 N5 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X6 N5 N6 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X7 N6 N7 VDD VSS inv wn=0.3u wp=0.6u l=0.5u
X8 N7 OUT VDD VSS inv wn=0.3u wp=0.6u l=0.13u   $ sharp output edge for the gates that follow
.ends sdelay
