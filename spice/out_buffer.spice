* Output clock buffer
.subckt out_buffer vdd vss in tap out

* stage 1: n 1.0 / p 2.0, the input load the VCO restorer is sized for
Xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2: fanout about 3, also drives the prescaler clock
* p/n 2.8 equalises the edges between tt and ss (id/W at full gate drive n 333-412, p 129-133 uA/um,
* tables/gmid_*_ss_125C.csv and tables/gmid_*_tt_25C.csv)
Xn2 tap n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp2a tap n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xp2b tap n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 3: fanout about 3, n 7 / p 17 in two fingers each
* p/n 2.4 (tables/gmid_*_ss_125C.csv)
Xn3a n3 tap vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn3b n3 tap vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xp3a n3 tap vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xp3b n3 tap vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58

* stage 4: 0.5 pF in 100 ps over 1.03 V needs about 6 mA at ss, so n 20 um at 333 uA/um
* (tables/gmid_nfet_01v8_ss_125C.csv, L 0.15, 1.71 V) and p 56 um, p/n 2.8 as in stage 2
Xn4a out n3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn4b out n3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn4c out n3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn4d out n3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp4a out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4b out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4c out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4d out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4e out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4f out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4g out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* add wire loads
* wire estimate
cw_n1 n1 vss 1f
* wire estimate, includes the run to the prescaler
cw_tap tap vss 3f
* wire estimate
cw_n3 n3 vss 2f
.ends out_buffer
