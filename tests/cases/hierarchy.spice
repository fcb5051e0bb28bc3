* two levels of cells holding three npn13G2 devices
.subckt leaf c e vss
XQ1 c b e vss npn13G2 Nx=10
XQ2 inner c e vss npn13G2
+ Nx=1
R1 b vss 1k
.ends
.subckt middle out vss
x1 out mid vss leaf
XQ3 mid out vss vss npn13G2 Nx=2
.ends
.subckt top a vss
xm a vss middle
.ends
