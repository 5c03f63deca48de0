* pfd_cp flat but with no wiring capacitance
.subckt pfd_cp vdd vss ref cpout
X0 cpout ref mid vss sky130_fd_pr__nfet_01v8 w=4 l=2
X1 mid ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends pfd_cp
