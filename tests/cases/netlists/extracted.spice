* pfd_cp, extracted by Magic
.subckt pfd_cp vdd vss ref cpout
X0 cpout ref mid vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 mid ref vss vss sky130_fd_pr__nfet_01v8
+ w=4 l=0.5
Cw0 cpout vss 3.5e-15
Cw1 ref mid 1.5f
.ends pfd_cp
