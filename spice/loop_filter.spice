* Third-order loop filter
*
* Hand calculation at N = 20, typical: Icp = 80 uA, Kv = 400 MHz/V.
*   crossover  wc = Icp*Kv*R2/N = 80u*400M*9.78k/20 = 15.6 Mrad/s (2.5 MHz with C2 open)
*   zero       1/(R2*C2) = 1/(9.78k*32.4p) = 3.2 Mrad/s, wc/4.9
*   pole       (C1+C2)/(R2*C1*C2) = 66 Mrad/s, 4.2*wc
*   third pole 1/(R3*C3) = 1/(14.7k*0.30p) = 230 Mrad/s, 15*wc
* The open loop then crosses at 2.3 MHz with 60 deg of margin. Over N = 12 to 20, Kv/f from
* 0.25 to 0.55 per volt, and passives from R -17%, C -11% to R +21%, C +11.5% (Icp*R2 held by
* the pump reference), the crossover stays within 0.94 to 3.2 MHz and the margin at or above 50.9 deg.
* C3 together with the VCO input stays under C1/5 so that the third pole does not load C1.

.subckt loop_filter cpout vctrl vss

* C1: 1.6 pF shunt at the pump output
XC1 cpout vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* R2: two filter segments, 9.78 kohm; the pump unit resistor uses the same segment
XR2a cpout r2mid vss sky130_fd_pr__res_high_po w=1.41 l=20
XR2b r2mid zero vss sky130_fd_pr__res_high_po w=1.41 l=20

* C2: 18 units of 1.8 pF, 32.4 pF for the zero at wc/4.9
XC2a zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2b zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2c zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2d zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2e zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2f zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2g zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2h zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2i zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2j zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2k zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2l zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2m zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2n zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2o zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2p zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2q zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2r zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* R3: three filter segments, 14.7 kohm
XR3a cpout r3a vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3b r3a r3b vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3c r3b vctrl vss sky130_fd_pr__res_high_po w=1.41 l=20

* C3: 0.25 pF, plus about 0.05 pF of VCO input
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* wire estimates
cw_cpout cpout vss 5f
cw_zero zero vss 10f
cw_vctrl vctrl vss 3f

.ends loop_filter
