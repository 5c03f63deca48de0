* Third-order loop filter
*
* Hand calculation. The pump unit is Iu = 8 uA with Iu*R2 = 0.0418 vdd, and Icp = N/2 * Iu, so the
* crossover wc = Icp*Kv*R2/N = Iu*R2*Kv/2 does not depend on N. At 1.8 V and Kv = 300 MHz/V:
*   crossover  wc = 75.2m*300M/2 = 11.3 Mrad/s (1.8 MHz with C2 open)
*   zero       1/(R2*C2) = 1/(9.31k*32.4p) = 3.3 Mrad/s, wc/3.4
*   pole       (C1+C2)/(R2*C1*C2) = 138 Mrad/s, 12*wc
*   third pole 1/(R3*(C3+Cvco)) = 1/(14.7k*0.2p) = 340 Mrad/s, 30*wc
* Iu*R2 holds over the resistor corner but follows vdd, so it is 10% higher at 1.89 V, where Kv also
* peaks. The zero follows R2*C2 over the passives, from 0.73 to 1.33 of its nominal value. C2 keeps
* the least crossover at least 1.65 times above the zero of its corner and temperature, for 53 deg or
* more, and R2 keeps the crossover inside the specification's 1 to 4 MHz at all five corners.
* With the oscillator's base held over the resistor corner, Kv where the loop can sit is 173 to 561
* MHz/V (model). The gain bench then gave a crossover of 1.034 to 3.909 MHz and a least margin of
* 54.12 deg (model, the clean clone's CI run of 2026-12-22 at five corners). The least margin is at
* ss_1v71_125C_rlow, N 12 and 125 C, where 1.09 MHz sits 1.65 times above that corner's fitted zero
* at 125 C (0.66 MHz). The ends of the range are the process's, 1.03 MHz at ss_1v71_125C and 3.91 MHz
* at ff_1v89_m40C.
* The VCO input adds about 145 fF (AC at 10 MHz), so C3 with it is about C1/4.

.subckt loop_filter cpout vctrl vss

* C1: 0.8 pF shunt at the pump output
XC1 cpout vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* R2: two 19 um filter segments, 9.31 kohm; the pump unit resistor uses the same kind, 1.41 um wide
XR2a cpout r2mid vss sky130_fd_pr__res_high_po w=1.41 l=19
XR2b r2mid zero vss sky130_fd_pr__res_high_po w=1.41 l=19

* C2: 18 units of 1.8 pF, 32.4 pF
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

* C3: 0.05 pF, plus about 145 fF of VCO input
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire estimates
cw_cpout cpout vss 5f
cw_zero zero vss 10f
cw_vctrl vctrl vss 3f

.ends loop_filter
