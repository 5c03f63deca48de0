* Third-order loop filter
*
* Hand calculation. The pump unit is Iu = 8 uA with Iu*R2 = 0.0439 vdd, and Icp = N/2 * Iu, so the
* crossover wc = Icp*Kv*R2/N = Iu*R2*Kv/2 does not depend on N. At 1.8 V and Kv = 300 MHz/V:
*   crossover  wc = 79m*300M/2 = 11.9 Mrad/s (1.9 MHz with C2 open)
*   zero       1/(R2*C2) = 1/(9.78k*23.4p) = 4.4 Mrad/s, wc/2.7
*   pole       (C1+C2)/(R2*C1*C2) = 132 Mrad/s, 11*wc
*   third pole 1/(R3*(C3+Cvco)) = 1/(14.7k*0.2p) = 340 Mrad/s, 29*wc
* Kv where the loop can sit (600 to 1000 MHz, vctrl inside the drift window) is 207 to 495 MHz/V,
* schematic, from the oscillator bench at all three corners and both temperature ends (signoff sim,
* 2026-12-21). With each corner's passives and temperature (R -17% to +21%, C -11% to +11%) the
* model bench gave a crossover of 1.13 to 3.59 MHz and a margin of at least 53.1 deg for every N with
* 11 C2 units. With the low-noise VCO reference and the extracted pump, the least margin fell to 49.97 deg
* at ff_1v89_m40C (N 12, 125 C, band 1, window low, Kv 239 MHz/V, crossover 1.52 MHz), where the
* crossover sits only 1.5 times above the zero. Two more units lower the zero by 15%; on that corner's
* fitted model the margin there becomes 53.6 deg and the crossover 1.47 MHz (model, 2026-12-21).
* The VCO input adds about 145 fF (AC at 10 MHz), so C3 with it is about C1/4.

.subckt loop_filter cpout vctrl vss

* C1: 0.8 pF shunt at the pump output
XC1 cpout vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* R2: two filter segments, 9.78 kohm; the pump unit resistor uses the same segment
XR2a cpout r2mid vss sky130_fd_pr__res_high_po w=1.41 l=20
XR2b r2mid zero vss sky130_fd_pr__res_high_po w=1.41 l=20

* C2: 13 units of 1.8 pF, 23.4 pF for the zero at wc/2.7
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
