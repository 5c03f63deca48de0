* pfd_cp as drawn in the schematic
.subckt pfd_cp vdd vss ref cpout
Xff ref vdd rstb vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xsnk cpout q mid vss pfd_cp_sink
X1 mid ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends pfd_cp
