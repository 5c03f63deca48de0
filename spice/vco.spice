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
Xc00 n0 g00 g01 g02 g03 vss vco_cell
Xc01 n1 g00 g01 g02 g03 vss vco_cell
Xc02 n2 g00 g01 g02 g03 vss vco_cell
Xc10 n0 g10 g11 g12 g13 vss vco_cell
Xc11 n1 g10 g11 g12 g13 vss vco_cell
Xc12 n2 g10 g11 g12 g13 vss vco_cell
Xc20 n0 g20 g21 g22 g23 vss vco_cell
Xc21 n1 g20 g21 g22 g23 vss vco_cell
Xc22 n2 g20 g21 g22 g23 vss vco_cell
Xc30 n0 g30 g31 g32 g33 vss vco_cell
Xc31 n1 g30 g31 g32 g33 vss vco_cell
Xc32 n2 g30 g31 g32 g33 vss vco_cell
Xc40 n0 g40 g41 g42 g43 vss vco_cell
Xc41 n1 g40 g41 g42 g43 vss vco_cell
Xc42 n2 g40 g41 g42 g43 vss vco_cell
Xc50 n0 g50 g51 g52 g53 vss vco_cell
Xc51 n1 g50 g51 g52 g53 vss vco_cell
Xc52 n2 g50 g51 g52 g53 vss vco_cell
Xc60 n0 g60 g61 g62 g63 vss vco_cell
Xc61 n1 g60 g61 g62 g63 vss vco_cell
Xc62 n2 g60 g61 g62 g63 vss vco_cell

* slew bias for the band drivers
* islew diode at 1 uA; each limiter is 1/16 of it, about 60 nA
Xdslew islew islew vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
* slow mode passes the diode voltage, fast mode drives the limiter gates to the rails
Xns_pass ns fastb islew vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_fast ns fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy 1 uA into a PMOS diode for the top limiters
Xpslew_m pslew islew vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xpslew pslew pslew vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xps_pass ps band_fast pslew vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xps_fast ps band_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band drivers, one set of four staggered ramps per unit, shared by the three stages
Xr0 bt0 g00 g01 g02 g03 ps ns vdd vss vco_ramp
Xr1 bt1 g10 g11 g12 g13 ps ns vdd vss vco_ramp
Xr2 bt2 g20 g21 g22 g23 ps ns vdd vss vco_ramp
Xr3 bt3 g30 g31 g32 g33 ps ns vdd vss vco_ramp
Xr4 bt4 g40 g41 g42 g43 ps ns vdd vss vco_ramp
Xr5 bt5 g50 g51 g52 g53 ps ns vdd vss vco_ramp
Xr6 bt6 g60 g61 g62 g63 ps ns vdd vss vco_ramp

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

* wire estimate
cw_n0 n0 vss 2f
* wire estimate
cw_n1 n1 vss 2f
* wire estimate, includes the restorer tap
cw_n2 n2 vss 2f
* wire estimate
cw_r1 r1 vss 1f
* wire estimate
cw_d0 d0 vss 1f
* wire estimate
cw_d1 d1 vss 1f
* wire estimate, bias lines run along the three stages
cw_nbias nbias vss 5f
* wire estimate
cw_pbias pbias vss 5f
* wire estimate, limiter gates run to all 28 drivers
cw_ns ns vss 10f
* wire estimate
cw_ps ps vss 10f
.ends vco

* V-to-I, base current and ring reference of the VCO; its input is the loop's control node
.subckt vco_control vdd vss vctrl pd iptat ictat pbias nbias
* power-down inverter, minimum size, drives the off switches below
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* V-to-I, PMOS half: carries the low end of vctrl
* power-down switch, a few hundred ohms in series with Rp
Xrp_off rp_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Rp about 58 kohm in six segments, sets the slope below mid-range
Xrp1 rp_top rp1 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrp6 rp5 sp vss sky130_fd_pr__res_high_po w=0.69 l=20
* input device in its own well tied to its source, so no body effect; at 0.4 V in, VSG
* stays near 0.7 V against |VT| 0.48 at ff -40 C (tables/gmid_pfet_01v8_lvt_ff_m40C.csv, L 1)
Xip np vctrl sp sp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* NMOS diode for the subtracted copy, L 1 for matching at 10-30 uA
Xnp np np vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V-to-I, NMOS half: carries the high end of vctrl
* lvt at L 1 has VT 0.42 to 0.52 over the corners (tables/gmid_nfet_01v8_lvt_*.csv), so
* this half takes over from about 0.6 V as the PMOS half fades
Xin pn vctrl sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Rn about 38 kohm in four segments, steeper than Rp because the ring saturates at the top
Xrn1 sn rn1 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn4 rn3 rn_bot vss sky130_fd_pr__res_high_po w=0.69 l=20
Xrn_off rn_bot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode collecting the NMOS half and the base current, lvt for headroom at 1.71 V
Xpn pn pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpn_off pn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base current from the PTAT and CTAT pins
* diodes at 10 uA: about 2.5 uA/um at L 1 puts the pins near 0.75 V (tables/gmid_nfet_01v8_tt_25C.csv)
Xdptat iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdctat ictat ictat vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoff_ptat iptat pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_ctat ictat pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PTAT 2.75 x and CTAT 0.5 x: the base rises 30% from -40 to 125 C, which the ring
* needs at mid band; the V-to-I halves add almost no temperature slope of their own
Xmptat pn iptat vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
Xmctat pn ictat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum into the ring reference: NMOS half plus base, less the PMOS half
Xsum_p nbias pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsum_n nbias np vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference diode, one sixteenth of a bottom starver
Xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb_off nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* top reference, one sixteenth of a top starver
Xpb_m pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb_off pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_np np vss 1f
* wire estimate
cw_pn pn vss 1f
* wire estimate
cw_sp sp vss 1f
* wire estimate
cw_sn sn vss 1f
.ends vco_control

* one starved inverter stage
.subckt vco_stage in out pbias nbias vdd vss
* top starver 16x its reference, lvt for headroom under the inverter; 50 to 800 uA over
* the bands and corners at about 50 uA/um (tables/gmid_pfet_01v8_lvt_tt_25C.csv, L 0.35)
Xtop t pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* inverter at twice minimum length, lvt for speed at ss 1.71 V; with the starvers it makes
* a stage load of about 70 fF, against which the band unit is sized
Xp out in t vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn out in b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bottom starver 16x its reference; near 800 uA (100 uA/um, tables/gmid_nfet_01v8_tt_25C.csv,
* L 0.3) at the top band and 1.3 V it nears triode, which is why the ring gain flattens there
Xbot b nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire estimate
cw_t t vss 1f
* wire estimate
cw_b b vss 1f
.ends vco_stage

* one band unit on one ring node, split in four staggered parts
.subckt vco_cell node g0 g1 g2 g3 vss
* 1.2 um square MIM, 3.6 fF: four make one unit, about 0.2 of the stage's own load
Xc0 node p0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
Xc1 node p1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
Xc2 node p2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
Xc3 node p3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
* L 1 switch: about 7 kohm on, so the load moves over 0.6 V of its gate, not 0.2 V
Xs0 p0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1 p1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2 p2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs3 p3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vco_cell

* four slew-limited inverters for one unit, ramps in the ratio 1 : 1.45 : 1.9 : 2.35
.subckt vco_ramp in g0 g1 g2 g3 ps ns vdd vss
* limiters are 1/16 of the 1 uA slew diodes, about 60 nA; in fast mode their gates sit at
* the rails and they pass about 20 uA (tables/gmid_*_tt_25C.csv, L 1), so a gate moves in
* under 20 ns; the inverter devices are minimum size, their input is full swing
Xt0 t0 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp0 g0 in t0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn0 g0 in b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0 b0 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1 t1 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 g1 in t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn1 g1 in b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1 b1 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2 t2 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 g2 in t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn2 g2 in b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2 b2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt3 t3 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3 g3 in t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn3 g3 in b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3 b3 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing caps 120 / 180 / 240 / 300 fF, plus about 12 fF of switch gates and drains;
* each gate ramps over 4 to 9 us at 60 nA, and the four load windows tile about 4 us
Xc0 g0 vss sky130_fd_pr__cap_mim_m3_1 w=7.60 l=7.60
Xc1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
Xc2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10.80 l=10.80
Xc3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
.ends vco_ramp
