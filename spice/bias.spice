* Spikel bias and references
.subckt bias vdd vss pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo

* invert pd
* minimum inverter, drives four switch gates
Xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set the PTAT core current
* 5 uA a branch, 1.25 uA/um at gm/ID 10 and L 1, tables/gmid_pfet_01v8_tt_25C.csv
Xbp_a vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp_b vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit NMOS at 0.5 uA/um, gm/ID 19 at L 1 (near weak inversion, so the current rises with T),
* tables/gmid_nfet_01v8_tt_25C.csv
Xbn_a vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* K = 4 units beside the degeneration resistor
Xbn_b1 vp vn vr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbn_b2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbn_b3 vp vn vr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbn_b4 vp vn vr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10.5 kohm sets 5 uA, about n VT ln(4) / R near weak inversion
Xbr1 vr vr_mid vss sky130_fd_pr__res_high_po w=1.41 l=21.5
Xbr2 vr_mid vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5

* start the core
* long, weak trickle pull-up, off while pd is high
Xsu_p su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the unit NMOS (5 uA) overpowers the trickle once the core conducts
Xsu_n su vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* kick device pulls the PMOS gates down while the core is dead
Xsu_k vp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold the leg idle in power-down
Xsu_off su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp the core off in power-down
* minimum switches, they only have to win against leakage
Xpd_vp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_vn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror the PTAT outputs
* two core units give 10 uA
Xptat1 iptat vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xptat2 iptat vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two core units give 10 uA
Xbuf1 ibuf vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf2 ibuf vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five core units in series give 1 uA (a narrow device runs 85% high)
Xslew1 islew vp sl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslew2 sl1 vp sl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslew3 sl2 vp sl3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslew4 sl3 vp sl4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslew5 sl4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divide vdd for the thresholds and references
* 36 equal units: vwin_lo at 10, pump reference at 15, vmid at 17, vwin_hi at 24
* wide switch, 0.3 kohm against 116 kohm of ladder
Xlad_sw lad_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3.2 kohm units, 116 kohm in all for 12 to 20 uA over corners
Xlad36 lad_top lad35 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad35 lad35 lad34 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad34 lad34 lad33 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad33 lad33 lad32 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad32 lad32 lad31 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad31 lad31 lad30 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad30 lad30 lad29 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad29 lad29 lad28 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad28 lad28 lad27 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad27 lad27 lad26 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad26 lad26 lad25 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad25 lad25 vwin_hi vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad24 vwin_hi lad23 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad23 lad23 lad22 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad22 lad22 lad21 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad21 lad21 lad20 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad20 lad20 lad19 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad19 lad19 lad18 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad18 lad18 mref vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad17 mref lad16 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad16 lad16 cpref vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad15 cpref lad14 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad14 lad14 lad13 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad13 lad13 lad12 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad12 lad12 lad11 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad11 lad11 vwin_lo vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad10 vwin_lo lad9 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad9 lad9 lad8 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad8 lad8 lad7 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad7 lad7 lad6 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad6 lad6 lad5 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad5 lad5 lad4 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad4 lad4 lad3 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad3 lad3 lad2 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad2 lad2 lad1 vss sky130_fd_pr__res_high_po w=1.41 l=13
Xlad1 lad1 vss vss sky130_fd_pr__res_high_po w=1.41 l=13
* wire estimate
cw_lad1 lad1 vss 0.5f
cw_lad2 lad2 vss 0.5f
cw_lad3 lad3 vss 0.5f
cw_lad4 lad4 vss 0.5f
cw_lad5 lad5 vss 0.5f
cw_lad6 lad6 vss 0.5f
cw_lad7 lad7 vss 0.5f
cw_lad8 lad8 vss 0.5f
cw_lad9 lad9 vss 0.5f
cw_lad11 lad11 vss 0.5f
cw_lad12 lad12 vss 0.5f
cw_lad13 lad13 vss 0.5f
cw_lad14 lad14 vss 0.5f
cw_lad16 lad16 vss 0.5f
cw_lad18 lad18 vss 0.5f
cw_lad19 lad19 vss 0.5f
cw_lad20 lad20 vss 0.5f
cw_lad21 lad21 vss 0.5f
cw_lad22 lad22 vss 0.5f
cw_lad23 lad23 vss 0.5f
cw_lad25 lad25 vss 0.5f
cw_lad26 lad26 vss 0.5f
cw_lad27 lad27 vss 0.5f
cw_lad28 lad28 vss 0.5f
cw_lad29 lad29 vss 0.5f
cw_lad30 lad30 vss 0.5f
cw_lad31 lad31 vss 0.5f
cw_lad32 lad32 vss 0.5f
cw_lad33 lad33 vss 0.5f
cw_lad34 lad34 vss 0.5f
cw_lad35 lad35 vss 0.5f

* decouple the taps
* 1.5 pF on the comparator thresholds, 0.5 pF on the buffer and pump references
* The ladder charges all of them after power-down, so more would break the 1 us start-up.
Xdc_hi vwin_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25
Xdc_lo vwin_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25
Xdc_m mref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xdc_cp cpref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* force the pump reference across the string
* OTA tail, one unit NMOS (5 uA)
Xcp_tail cp_tail vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* LVT NMOS input for a common mode of 0.71 to 0.79 V, 0.42 uA/um at gm/ID 20 and L 1,
* tables/gmid_nfet_01v8_lvt_tt_25C.csv
* The string top drives the diode side because the pass device inverts.
Xcp_ia cp_da cp_s cp_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcp_ib cp_g cpref cp_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load at the current density of the pass device (1 uA/um, gm/ID 8 at L 2), so that the
* output rests where the pass gate does, tables/gmid_pfet_01v8_tt_25C.csv
Xcp_la cp_da cp_da vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcp_lb cp_g cp_da vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pass device and output mirror, L 2 (gm/gds 500) holds 1% over the pin range
Xcp_pass cp_s cp_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcp_o icp cp_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller compensation across the pass device (gain 7), nulling resistor near 1/gm of it
Xcp_rz cp_g cp_z vss sky130_fd_pr__res_high_po w=0.69 l=24
Xcp_cc cp_z cp_s sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 19 filter segments (93 kohm) take 15/36 of vdd, so Iu x R2 is 0.0418 vdd with the filter's 19 um R2 segments
Xcp_r1 cp_s cp_r1 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r2 cp_r1 cp_r2 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r3 cp_r2 cp_r3 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r4 cp_r3 cp_r4 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r5 cp_r4 cp_r5 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r6 cp_r5 cp_r6 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r7 cp_r6 cp_r7 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r8 cp_r7 cp_r8 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r9 cp_r8 cp_r9 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r10 cp_r9 cp_r10 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r11 cp_r10 cp_r11 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r12 cp_r11 cp_r12 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r13 cp_r12 cp_r13 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r14 cp_r13 cp_r14 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r15 cp_r14 cp_r15 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r16 cp_r15 cp_r16 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r17 cp_r16 cp_r17 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r18 cp_r17 cp_r18 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xcp_r19 cp_r18 vss vss sky130_fd_pr__res_high_po w=1.41 l=20
* wire estimate
cw_cp_r1 cp_r1 vss 0.5f
cw_cp_r2 cp_r2 vss 0.5f
cw_cp_r3 cp_r3 vss 0.5f
cw_cp_r4 cp_r4 vss 0.5f
cw_cp_r5 cp_r5 vss 0.5f
cw_cp_r6 cp_r6 vss 0.5f
cw_cp_r7 cp_r7 vss 0.5f
cw_cp_r8 cp_r8 vss 0.5f
cw_cp_r9 cp_r9 vss 0.5f
cw_cp_r10 cp_r10 vss 0.5f
cw_cp_r11 cp_r11 vss 0.5f
cw_cp_r12 cp_r12 vss 0.5f
cw_cp_r13 cp_r13 vss 0.5f
cw_cp_r14 cp_r14 vss 0.5f
cw_cp_r15 cp_r15 vss 0.5f
cw_cp_r16 cp_r16 vss 0.5f
cw_cp_r17 cp_r17 vss 0.5f
cw_cp_r18 cp_r18 vss 0.5f
* clamp the pass gate in power-down
Xcp_pdg cp_g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* force two diode drops across a string for the CTAT current
* two stacked LVT diodes on one PTAT core unit, 0.25 uA/um (weak inversion) for a steep VGS slope
Xct_f vgd2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xct_d2 vgd2 vgd2 vgd1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xct_d1 vgd1 vgd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* OTA as for the pump unit, LVT PMOS for headroom at the 1.14 V common mode of ss at -40 C
Xct_tail ct_tail vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xct_ia ct_da ct_s ct_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xct_ib ct_g vgd2 ct_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load and pass device at 1.25 uA/um, gm/ID 6 at L 2, tables/gmid_pfet_01v8_lvt_tt_25C.csv
Xct_la ct_da ct_da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xct_lb ct_g ct_da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xct_pass ct_s ct_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xct_o ictat ct_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* compensation as for the pump unit
Xct_rz ct_g ct_z vss sky130_fd_pr__res_high_po w=0.69 l=24
Xct_cc ct_z ct_s sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 21 filter segments (103 kohm) carry 2 VGS / R
Xct_r1 ct_s ct_r1 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r2 ct_r1 ct_r2 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r3 ct_r2 ct_r3 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r4 ct_r3 ct_r4 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r5 ct_r4 ct_r5 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r6 ct_r5 ct_r6 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r7 ct_r6 ct_r7 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r8 ct_r7 ct_r8 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r9 ct_r8 ct_r9 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r10 ct_r9 ct_r10 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r11 ct_r10 ct_r11 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r12 ct_r11 ct_r12 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r13 ct_r12 ct_r13 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r14 ct_r13 ct_r14 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r15 ct_r14 ct_r15 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r16 ct_r15 ct_r16 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r17 ct_r16 ct_r17 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r18 ct_r17 ct_r18 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r19 ct_r18 ct_r19 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r20 ct_r19 ct_r20 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xct_r21 ct_r20 vss vss sky130_fd_pr__res_high_po w=1.41 l=20
* wire estimate
cw_ct_r1 ct_r1 vss 0.5f
cw_ct_r2 ct_r2 vss 0.5f
cw_ct_r3 ct_r3 vss 0.5f
cw_ct_r4 ct_r4 vss 0.5f
cw_ct_r5 ct_r5 vss 0.5f
cw_ct_r6 ct_r6 vss 0.5f
cw_ct_r7 ct_r7 vss 0.5f
cw_ct_r8 ct_r8 vss 0.5f
cw_ct_r9 ct_r9 vss 0.5f
cw_ct_r10 ct_r10 vss 0.5f
cw_ct_r11 ct_r11 vss 0.5f
cw_ct_r12 ct_r12 vss 0.5f
cw_ct_r13 ct_r13 vss 0.5f
cw_ct_r14 ct_r14 vss 0.5f
cw_ct_r15 ct_r15 vss 0.5f
cw_ct_r16 ct_r16 vss 0.5f
cw_ct_r17 ct_r17 vss 0.5f
cw_ct_r18 ct_r18 vss 0.5f
cw_ct_r19 ct_r19 vss 0.5f
cw_ct_r20 ct_r20 vss 0.5f
* clamp the pass gate in power-down
Xct_pdg ct_g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer vmid for the preset
* first stage tail, two unit NMOS (10 uA)
Xmb_t1 mb_tail vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmb_t2 mb_tail vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* LVT NMOS input for a common mode down to 0.80 V, 0.83 uA/um at gm/ID 17 and L 1,
* tables/gmid_nfet_01v8_lvt_tt_25C.csv
Xmb_ia mb_da vmid mb_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmb_ib mb_o1 mref mb_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* LVT PMOS load, 2.5 uA/um at gm/ID 8 and L 0.5, tables/gmid_pfet_01v8_lvt_tt_25C.csv
Xmb_la mb_da mb_da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb_lb mb_o1 mb_da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage, four load units (20 uA at zero systematic offset), sources the preset charge
Xmb_o1 vmid mb_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb_o2 vmid mb_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb_o3 vmid mb_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb_o4 vmid mb_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output sink, four unit NMOS (20 uA)
Xmb_s1 vmid vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmb_s2 vmid vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmb_s3 vmid vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmb_s4 vmid vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller compensation, 1 pF with a 4.9 kohm nulling resistor (about 1/gm of the output stage)
Xmb_rz mb_o1 mb_z vss sky130_fd_pr__res_high_po w=1.41 l=20
Xmb_cc mb_z vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* turn the output stage off in power-down
Xmb_pd mb_o1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_pdb pdb vss 2f
cw_vp vp vss 5f
cw_vn vn vss 4f
cw_vr vr vss 1f
cw_vr_mid vr_mid vss 0.5f
cw_su su vss 1f
cw_sl1 sl1 vss 0.5f
cw_sl2 sl2 vss 0.5f
cw_sl3 sl3 vss 0.5f
cw_sl4 sl4 vss 0.5f
cw_lad_top lad_top vss 1f
cw_mref mref vss 2f
cw_cpref cpref vss 2f
cw_cp_tail cp_tail vss 1f
cw_cp_da cp_da vss 1f
cw_cp_g cp_g vss 1f
cw_cp_s cp_s vss 1f
cw_cp_z cp_z vss 0.5f
cw_vgd1 vgd1 vss 1f
cw_vgd2 vgd2 vss 1f
cw_ct_tail ct_tail vss 1f
cw_ct_da ct_da vss 1f
cw_ct_g ct_g vss 1f
cw_ct_s ct_s vss 1f
cw_ct_z ct_z vss 0.5f
cw_mb_tail mb_tail vss 1f
cw_mb_da mb_da vss 1f
cw_mb_o1 mb_o1 vss 2f
cw_mb_z mb_z vss 1f
.ends bias
