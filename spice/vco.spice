* Spikel current-starved ring oscillator
.subckt vco vdd vss vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast pd iptat ictat islew out

* fast-mode inverter, minimum size, drives the slew pass gates
Xfastb_n fastb band_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastb_p fastb band_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* V-to-I, base current and the ring reference diodes, sized in vco_control
Xctl vdd vss vctrl pd iptat ictat pbias nbias vco_control

* ring, sized in vco_stage
Xst0 n2 n0 pbias nbias vdd vss vco_stage
Xst1 n0 n1 pbias nbias vdd vss vco_stage
Xst2 n1 n2 pbias nbias vdd vss vco_stage
* hold the restorer input low in power-down
Xn2_off n2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bank, one cell per unit and stage; unit i is removed while bt[i] is high
Xc00 n0 g0a g0b vss vco_cell
Xc01 n1 g0a g0b vss vco_cell
Xc02 n2 g0a g0b vss vco_cell
Xc10 n0 g1a g1b vss vco_cell
Xc11 n1 g1a g1b vss vco_cell
Xc12 n2 g1a g1b vss vco_cell
Xc20 n0 g2a g2b vss vco_cell
Xc21 n1 g2a g2b vss vco_cell
Xc22 n2 g2a g2b vss vco_cell
Xc30 n0 g3a g3b vss vco_cell
Xc31 n1 g3a g3b vss vco_cell
Xc32 n2 g3a g3b vss vco_cell
Xc40 n0 g4a g4b vss vco_cell
Xc41 n1 g4a g4b vss vco_cell
Xc42 n2 g4a g4b vss vco_cell
Xc50 n0 g5a g5b vss vco_cell
Xc51 n1 g5a g5b vss vco_cell
Xc52 n2 g5a g5b vss vco_cell
Xc60 n0 g6a g6b vss vco_cell
Xc61 n1 g6a g6b vss vco_cell
Xc62 n2 g6a g6b vss vco_cell

* off level of the band switch gates
* The gates of removed parts sit at vkeep, the gate voltage of 10 switch widths that carry both
* slew currents (about 1.8 uA), and not at vss. A removed part's switch is then a 0.18 uA sink,
* so its plate settles within a few ring cycles, its lowest point a few tens of mV below vss where
* the switch's own channel returns the current, and no plate is left to be pumped over microseconds.
* With one switch width (1.8 uA) band 4 ran 3.2 to 4.7% faster, but band 7 at ff -40 C then
* crept -0.10% from 30 ns to 1 us, most of it over the first 300 ns.
Xkeep vkeep vkeep vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* 200 fF holds vkeep while a ramp's limiter current starts and stops
Xkeep_c vkeep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* slew bias for the band drivers
* islew diode at 1 uA, on vkeep like the limiters, so each limiter is 1/16 of it, about 60 nA
Xdslew islew islew vkeep vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
* slow mode passes the diode voltage, fast mode drives the limiter gates to the rails
Xns_pass ns fastb islew vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS half of the pass gate: the islew diode sits near 1.27 V at ss, 1.71 V and -40 C, above
* what the NMOS alone passes (1.11 V), which left the limiters nearly off and the gates unmoved
Xns_passp ns band_fast islew vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_fast ns fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy 1 uA into a PMOS diode for the top limiters
Xpslew_m pslew islew vkeep vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xpslew pslew pslew vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xps_pass ps band_fast pslew vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xps_fast ps band_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band drivers, two staggered ramps per unit, shared by the three stages
Xr0 bt0 g0a g0b ps ns vkeep vdd vss vco_ramp
Xr1 bt1 g1a g1b ps ns vkeep vdd vss vco_ramp
Xr2 bt2 g2a g2b ps ns vkeep vdd vss vco_ramp
Xr3 bt3 g3a g3b ps ns vkeep vdd vss vco_ramp
Xr4 bt4 g4a g4b ps ns vkeep vdd vss vco_ramp
Xr5 bt5 g5a g5b ps ns vkeep vdd vss vco_ramp
Xr6 bt6 g6a g6b ps ns vkeep vdd vss vco_ramp

* level restorer on n2, with equal dummy loads on n0 and n1
* first inverter small (n 0.7 / p 1.4, L 0.15) to keep its share of the ring node low
Xrs1_n r1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xrs1_p r1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xdm0_n d0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xdm0_p d0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xdm1_n d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xdm1_p d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* output inverter n 2 / p 4 drives out_buffer's n 1.0 / p 2.0 at fanout 0.5, so its edges stay
* near 30 ps (tables/inverter_delay_tt_25C.csv)
Xrs2_n out r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrs2_p out r1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_n0 n0 vss 2f
cw_n1 n1 vss 2f
* includes the restorer tap
cw_n2 n2 vss 2f
cw_r1 r1 vss 1f
cw_d0 d0 vss 1f
cw_d1 d1 vss 1f
* bias lines run along the three stages
cw_nbias nbias vss 5f
cw_pbias pbias vss 5f
* limiter gates and vkeep run to all 14 drivers
cw_ns ns vss 6f
cw_ps ps vss 6f
cw_vkeep vkeep vss 6f
.ends vco

* V-to-I, base current and ring reference of the VCO; its input is the loop's control node
.subckt vco_control vdd vss vctrl pd iptat ictat pbias nbias
* power-down inverter, minimum size, drives the off switches below
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* V-to-I, PMOS half: carries the low end of vctrl
* power-down switch, a few hundred ohms in series with Rp
Xrp_off rp_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rp about 57 kohm in six segments, 20 to 28 uA/V at the low end
Xrp1 rp_top rp1 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp6 rp5 sp vss sky130_fd_pr__res_high_po w=0.69 l=20
* input device in its own well tied to its source, so no body effect; W 48 keeps it near weak
* inversion, so it fades as late as it can at the window's upper edge at 1.71 V
Xip np vctrl sp sp sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* NMOS diode for the subtracted copy, lvt over 14 kohm: 0.1 to 0.2 V across the resistor at 7 to
* 14 uA cuts the mirror's own noise by about 10 dB and leaves np where a 4/1 nfet_01v8 diode
* would put it (VT 0.48 against 0.59 at L 1, tables/gmid_nfet_01v8_lvt_tt_25C.csv)
Xnp np np np_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnp_r np_s vss vss sky130_fd_pr__res_high_po w=0.69 l=30

* V-to-I, NMOS half: carries the high end of vctrl
* lvt at L 1 has VT 0.42 to 0.52 over the corners (tables/gmid_nfet_01v8_lvt_*.csv), so
* this half takes over from about 0.6 V as the PMOS half fades
Xin pn vctrl sn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Rn about 38 kohm in four segments
Xrn1 sn rn1 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn4 rn3 rn_bot vss sky130_fd_pr__res_high_po w=0.69 l=20
* square-law device, W/L 1/21, adds 4 to 12 uA/V over the upper half of the window so the slope
* rises with vctrl; the ring's own gain falls there as its current rises
Xsq pn vctrl rn_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrn_off rn_bot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode for the NMOS half alone, 1 to 20 uA; W 16 keeps pn at or above its old level and its
* pole near 100 MHz at the low end of that current (tables/gmid_pfet_01v8_lvt_tt_25C.csv, L 1)
Xpn pn pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpn_off pn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base current from the PTAT and CTAT pins
* Each pin current crosses a res_high_po above its diode, and the output gate sits on top of both.
* The drop is a bias current times a resistor of the same kind, so it holds over the resistor
* corner, and the outputs turn it into a base that does not follow 1/R. A base that followed 1/R
* ran the starvers toward triode with low R and cut Kv at ss 125 C from 212 to 125 MHz/V.
* PTAT drop about 0.57 V (57 kohm at 10 uA), CTAT drop about 0.38 V (38 kohm)
Xrdptat iptat dptat vss sky130_fd_pr__res_high_po w=0.69 l=120
Xrdctat ictat dctat vss sky130_fd_pr__res_high_po w=0.69 l=80
* lvt diodes near weak inversion, so the pins stay within 1.25 V at ss 125 C
Xdptat dptat dptat vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdctat dctat dctat vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xoff_ptat iptat pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_ctat ictat pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs at the diodes' length; the PTAT to CTAT ratio makes the base fall about 1.5% from -40 to
* 125 C at tt_1v80_25C, so the ring loses about 10% over that span at a fixed vctrl, as before
Xmptat pbase iptat vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmctat pbase ictat vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* PMOS diode for the base alone, 1.7 uA/um at L 2 (VSG 0.84 V, gm/ID 5.5,
* tables/gmid_pfet_01v8_lvt_tt_25C.csv)
Xpbase pbase pbase vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpbase_off pbase pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base filter
* The base carries no tuning signal, so its gate line is filtered at about 40 kHz (740 kohm, 5 pF
* and the output gate). The bias block's, the diodes' and the base mirrors' noise then stops well
* below the loop bandwidth. The base's input drops raise the bias block's share of the base noise,
* and with half this resistance the jitter estimate rose by about 1 ps.
Xrf1 pbase rf1 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf2 rf1 rf2 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf3 rf2 rf3 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf4 rf3 rf4 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf5 rf4 rf5 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf6 rf5 rf6 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf7 rf6 rf7 vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xrf8 rf7 pbase_f vdd sky130_fd_pr__res_high_po w=0.35 l=100
Xcf pbase_f vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* filter bypass at power-up
* The filter's 4 us time constant would still be settling when band search starts 1 us after pd
* falls. A switch across it stays on until a 0.4 uA copy of the base current has charged 0.13 pF
* to the inverter's threshold, about 0.4 us after the base current appears.
Xtmr tmr pbase vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmr_rst tmr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmr_c tmr vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xbyp1_n bypn tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbyp1_p bypn tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbyp2_n byp_b bypn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbyp2_p byp_b bypn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt, because pbase sits only 0.85 to 0.95 V above the switch's low gate
Xbyp pbase byp_b pbase_f vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum into the ring reference: base plus NMOS half, less the PMOS half
* base output 4 x the diode, 1.7 uA/um at L 2; the gate is filtered, so its area costs no speed
Xsum_base nbias pbase_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* both halves copied twice
Xsum_p nbias pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsum_n nbias np sum_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xsum_n_r sum_s vss vss sky130_fd_pr__res_high_po w=1.41 l=30

* ring reference diode, 30 fingers of 0.5/2.85, about 130 uA, 4.3 uA a finger at 1.06 V (about
* 15 uA/um at L 2, gm/ID 3.6, tables/gmid_nfet_01v8_tt_25C.csv)
* Fingers as narrow as a 0.5/0.3 diode keep most of its ratio to the starvers over the corners, and
* the long channel gives about 70 times its area per unit current. Note that ngspice takes nf=30
* differently without ngbehavior=hsa: the diode is then about 10% stronger.
Xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=2.85 nf=30 ad=2.25 as=2.4 pd=17.4 ps=18.6
Xnb_off nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* top reference, a copy of the diode into a PMOS diode of half a top starver
Xpb_m pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=2.85 nf=30 ad=2.25 as=2.4 pd=17.4 ps=18.6
Xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.05 l=0.35 ad=1.175 as=1.175 pd=8.68 ps=8.68
Xpb_off pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_np np vss 1f
cw_pn pn vss 2f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_pbase pbase vss 2f
cw_tmr tmr vss 1f
cw_dptat dptat vss 1f
cw_dctat dctat vss 1f
.ends vco_control

* one starved inverter stage
.subckt vco_stage in out pbias nbias vdd vss
* top starver 8x its reference, lvt for headroom under the inverter; narrow, so that it and not
* the inverter sets the edge current (ring gain near 1000 MHz about 0.65 at ss 125 C, against 0.45
* with 16 um at 16x)
Xtop t pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* inverter: PMOS lvt at its least length, NMOS lvt at minimum length, p/n 2.7 for equal
* edges (34 against 104 uA/um at 1 V, ss 125 C, tables/gmid_*_lvt_ss_125C.csv); it makes a
* stage load of about 40 fF, against which the band unit is sized
Xp out in t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn out in b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bottom starver 8x its reference, sized like the top one
Xbot b nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimates
cw_t t vss 1f
cw_b b vss 1f
.ends vco_stage

* one band unit on one ring node, split in two staggered parts
.subckt vco_cell node ga gb vss
* 1.36 um square MIM, 3.7 fF: two make one unit, about 0.2 of the stage's own load
Xca node pa sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
Xcb node pb sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
* L 1 switch: about 7 kohm on, so the load moves over 0.6 V of its gate, not 0.2 V
Xsa pa ga vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb pb gb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vco_cell

* two slew-limited inverters for one unit, ramps in the ratio 1 : 1.85
.subckt vco_ramp in ga gb ps ns low vdd vss
* limiters are 1/16 of the 1 uA slew diodes, about 60 nA; in fast mode their gates sit at
* the rails and they pass about 20 uA (tables/gmid_*_tt_25C.csv, L 1), so a gate moves in
* under 20 ns; the inverter devices are minimum size, their input is full swing
Xta ta ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpa ga in ta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xna ga in ba vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xba ba ns low vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb tb ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb gb in tb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb gb in bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbb bb ns low vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing caps 150 / 280 fF, plus about 11 fF of switch gates and drains; the two gates fall to
* vkeep over about 3.5 and 6.3 us at 60 nA, and their load windows tile 3 to 4.5 us (10 to 90%)
Xca ga vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
Xcb gb vss sky130_fd_pr__cap_mim_m3_1 w=11.83 l=11.83
.ends vco_ramp
