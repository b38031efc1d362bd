* ports A and C
.subckt top A C
M1 A C 0 0 n
.ends top
