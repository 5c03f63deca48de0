* Window comparator, strobed StrongARM pair
.subckt window_comparator vdd vss ref vbuf vwin_hi vwin_lo above below

* Both comparators evaluate while ref is low, so the decision starts on the falling
* edge of ref. ckb is high and ck low during evaluation.
* local strobe driver, 1x then 2x, loads are about 10 um of gate: tables/inverter_delay_tt_25C.csv
Xckn1 ckb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xckp1 ckb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xckn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xckp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input filters
* Each gate sees 0.5 pF through 100 kohm. The pair's channel and overlap charge (about
* 27 fC a strobe) then kicks the gates by a common 50 mV, and only Q/4tau flows back into
* vbuf and the ladder taps. The four filters must stay identical so that the kick stays common mode.
* tau 51 ns: res_high_po 325 ohm/sq, l 105 at w 0.35; mim 2 fF/um2, 16 x 16
Xhi_rp vbuf hi_inp vss sky130_fd_pr__res_high_po w=0.35 l=105
Xhi_rn vwin_hi hi_inn vss sky130_fd_pr__res_high_po w=0.35 l=105
Xlo_rp vbuf lo_inp vss sky130_fd_pr__res_high_po w=0.35 l=105
Xlo_rn vwin_lo lo_inn vss sky130_fd_pr__res_high_po w=0.35 l=105
Xhi_cp hi_inp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xhi_cn hi_inn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xlo_cp lo_inp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xlo_cn lo_inn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* High threshold: NMOS-input StrongARM, common mode 1.14 to 1.26 V
* Input pair offset by Pelgrom with AVT 4.75 mV um for the difference (kit mismatch
* 3.36 mV um per nfet_01v8 in models_global.spice, times sqrt 2). WL 6 um2 gives 1.9 mV sigma, 5.8 mV at 3 sigma.
* Vgs about 0.8 V while integrating: gm/ID 8.8 at L 1, tables/gmid_nfet_01v8_tt_25C.csv
Xhi_in1a hi_p hi_inp hi_tail vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhi_in1b hi_p hi_inp hi_tail vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhi_in2a hi_q hi_inn hi_tail vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhi_in2b hi_q hi_inn hi_tail vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail switch: 453 uA/um at L 0.15 and full drive against 6 uA/um a side for the pair,
* so it drops tens of mV only, tables/gmid_nfet_01v8_tt_25C.csv
Xhi_tail hi_tail ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Regenerative pair at WL 2 um2, 3.4 mV sigma before the integration gain of about 2.5.
* At WL 0.6 the mismatch samples gave 3.1 mV sigma at the input, too close to the limit.
Xhi_ln1 hi_sa hi_sb hi_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhi_ln2 hi_sb hi_sa hi_q vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS half of the latch at WL 1 um2, 8.3 mV sigma, acts last
Xhi_lp1 hi_sa hi_sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi_lp2 hi_sb hi_sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge switches, minimum width: 10 ns of precharge is ample
Xhi_pc1 hi_sa ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_pc2 hi_sb ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_pc3 hi_p ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_pc4 hi_q ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Isolate the StrongARM outputs with inverters. Feeding the latch gates directly loads
* hi_sa and hi_sb unequally with the latch state, a hysteresis of more than 5 mV.
* The losing output sags to 0.76 V before it recovers, so the threshold is skewed
* down to about 0.5 V with a weak PMOS. At a centred threshold both inverters fired,
* set and reset the latch together and glitched above.
Xhi_ian hi_ia hi_sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_iap hi_ia hi_sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhi_ibn hi_ib hi_sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_ibp hi_ib hi_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR set-reset latch, hi_ia high sets above
* series PMOS at 2x: tables/inverter_delay_tt_25C.csv
Xhi_nap1 hi_latb hi_ia hi_na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi_nap2 hi_na hi_lat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi_nan1 hi_latb hi_ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_nan2 hi_latb hi_lat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_nbp1 hi_lat hi_ib hi_nb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi_nbp2 hi_nb hi_latb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi_nbn1 hi_lat hi_ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi_nbn2 hi_lat hi_latb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter, 2x for a flip-flop D input and the wire: tables/inverter_delay_tt_25C.csv
Xhi_on above hi_latb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xhi_op above hi_latb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* Low threshold: PMOS-input StrongARM, common mode 0.47 to 0.53 V
* An NMOS pair has no overdrive here at ff -40 C, and pfet_01v8_lvt has twice the
* mismatch of pfet_01v8 (10.9 against 5.86 mV um a device, sw_mm_vth0 in the kit's
* models_global.spice), so the standard pfet is used.
* Pelgrom with AVT 8.3 mV um for the difference: WL 12 um2 gives 2.4 mV sigma, 7.2 mV at 3 sigma.
* Vsg about 1.2 V: gm/ID 9.1 and 1.5 uA/um at L 1, still 0.6 uA/um at ff -40 C,
* tables/gmid_pfet_01v8_tt_25C.csv and gmid_pfet_01v8_ff_m40C.csv
Xlo_in1a lo_p lo_inp lo_tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlo_in1b lo_p lo_inp lo_tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlo_in2a lo_q lo_inn lo_tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlo_in2b lo_q lo_inn lo_tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Tail switch: 149 uA/um at L 0.15 against 1.5 uA/um for the pair, made wide anyway
* because every millivolt it drops comes out of the pair's headroom, tables/gmid_pfet_01v8_tt_25C.csv
Xlo_tail lo_tail ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* regenerative pair at L 0.3, 10.7 mV sigma before the integration gain
Xlo_lp1 lo_sa lo_sb lo_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlo_lp2 lo_sb lo_sa lo_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS half of the latch
Xlo_ln1 lo_sa lo_sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_ln2 lo_sb lo_sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches, minimum width
Xlo_rs1 lo_sa ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_rs2 lo_sb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_rs3 lo_p ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_rs4 lo_q ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output isolation as for the high threshold, skewed up with a weak NMOS
Xlo_ian lo_ia lo_sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlo_iap lo_ia lo_sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlo_ibn lo_ib lo_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlo_ibp lo_ib lo_sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND set-reset latch, lo_ia low sets below
* unit gates, load is one inverter: tables/inverter_delay_tt_25C.csv
Xlo_nap1 lo_lat lo_ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nap2 lo_lat lo_latb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nan1 lo_lat lo_ia lo_na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nan2 lo_na lo_latb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nbp1 lo_latb lo_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nbp2 lo_latb lo_lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nbn1 lo_latb lo_ib lo_nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_nbn2 lo_nb lo_lat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter, 2x as above
Xlo_on below lo_latb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xlo_op below lo_latb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* wire estimate
cw_hi_inp hi_inp vss 1f
cw_hi_inn hi_inn vss 1f
cw_lo_inp lo_inp vss 1f
cw_lo_inn lo_inn vss 1f
cw_ckb ckb vss 2f
cw_ck ck vss 2f
cw_hi_tail hi_tail vss 1f
cw_hi_p hi_p vss 0.5f
cw_hi_q hi_q vss 0.5f
cw_hi_sa hi_sa vss 1f
cw_hi_sb hi_sb vss 1f
cw_hi_ia hi_ia vss 0.5f
cw_hi_ib hi_ib vss 0.5f
cw_hi_lat hi_lat vss 0.5f
cw_hi_latb hi_latb vss 0.5f
cw_hi_na hi_na vss 0.5f
cw_hi_nb hi_nb vss 0.5f
cw_lo_tail lo_tail vss 1f
cw_lo_p lo_p vss 0.5f
cw_lo_q lo_q vss 0.5f
cw_lo_sa lo_sa vss 1f
cw_lo_sb lo_sb vss 1f
cw_lo_ia lo_ia vss 0.5f
cw_lo_ib lo_ib vss 0.5f
cw_lo_lat lo_lat vss 0.5f
cw_lo_latb lo_latb vss 0.5f
cw_lo_na lo_na vss 0.5f
cw_lo_nb lo_nb vss 0.5f
.ends window_comparator
