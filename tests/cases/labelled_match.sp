* ports A and B
.subckt top A
+ B
M1 A B 0 0 n
.ends top
