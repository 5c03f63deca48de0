* Spikel PFD and charge pump
.subckt pfd_cp vdd vss ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf

* control inverters
Xinv_pd pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
Xinv_cal cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1

* phase detector flip-flops
Xff_up ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
Xff_dn fb vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset path
* clear when both are set, or while cal or pd is high
Xrst qup qdn cal pd vss vss vdd vdd rstb_aoi sky130_fd_sc_hd__a211oi_1

* reset delay
* The delay alone, 190 ps at ss_1v71_125C, covers twice the slower switch's turn-on there
* (59 ps, PMOS at 0.40 V, schematic, benches/blocks/pfd_cp_turn_on.sp, 2026-12-21), so the
* UP and DN overlap does not rest on the kit cells' timing. Two stages would give under 100 ps.
Xdly1 rstb_aoi rst_d1 vdd vss pfd_cp_delay
Xdly2 rst_d1 rstb_d2 vdd vss pfd_cp_delay
Xdly3 rstb_d2 rst_d3 vdd vss pfd_cp_delay
Xdly4 rst_d3 rstb vdd vss pfd_cp_delay

* pulse gates
* Both windows end when the delayed reset falls, through equal gates, so the flip-flops'
* reset-to-output time and its mismatch stay out of the UP and DN widths. Without them the
* reset-to-output mismatch alone was 25 ps in one ss_1v71_125C mismatch sample (schematic,
* pump bench, 2026-12-21).
* and2_4 for its larger input devices and faster output, which halved the gates' share of the
* UP and DN width mismatch at ss_1v71_125C against and2_1 (extracted netlist with the gate
* widths scaled, 20 pump bench samples at 0.40 V, 2026-12-21)
Xgate_up qup rstb vss vss vdd vdd up_pulse sky130_fd_sc_hd__and2_4
Xgate_dn qdn rstb vss vss vdd vdd dn_pulse sky130_fd_sc_hd__and2_4

* switch drivers
* Each gated pulse splits into true and complement through a pass gate and an
* inverter of the same delay, and equal inverters then drive the switch gates. The UP
* window runs from upd rising to upb rising, the DN window from dnb falling to dn falling,
* so each window sees one edge through each branch and the two widths match.
Xspl_up up_pulse up_t up_c vdd vss pfd_cp_split
Xspl_dn dn_pulse dn_t dn_c vdd vss pfd_cp_split
Xdrv_upb up_t upb vdd vss pfd_cp_inv
Xdrv_upd up_c upd vdd vss pfd_cp_inv
Xdrv_dn dn_c dn vdd vss pfd_cp_inv
Xdrv_dnb dn_t dnb vdd vss pfd_cp_inv

* steering switches
* LVT, so each switch turns on and off about a quarter of the swing in from its rail
* and the UP and DN windows keep their symmetry over the corners.
* PMOS at the LVT minimum length 0.35; 6 um keeps the drop near 30 mV at cpout 1.30 V
* (|VT| 0.34 V, tables/gmid_pfet_01v8_lvt_tt_25C.csv)
XswP_out cpout upb psum vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XswP_dum vbuf upd psum vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS 3/0.15 gives about the same drop (VT 0.58 V, tables/gmid_nfet_01v8_lvt_tt_25C.csv)
XswN_out cpout dn nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XswN_dum vbuf dnb nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit enables
Xen0 cp0 pdb en0 enb0 vcn vcp gn0 gp0 vdd vss pfd_cp_select
Xen1 cp1 pdb en1 enb1 vcn vcp gn1 gp1 vdd vss pfd_cp_select
Xen2 cp2 pdb en2 enb2 vcn vcp gn2 gp2 vdd vss pfd_cp_select
Xen3 cp3 pdb en3 enb3 vcn vcp gn3 gp3 vdd vss pfd_cp_select

* sink units, weights 1, 2, 4, 8
Xsnk0 nsum gn0 icp vss pfd_cp_sink
Xsnk1a nsum gn1 icp vss pfd_cp_sink
Xsnk1b nsum gn1 icp vss pfd_cp_sink
Xsnk2a nsum gn2 icp vss pfd_cp_sink
Xsnk2b nsum gn2 icp vss pfd_cp_sink
Xsnk2c nsum gn2 icp vss pfd_cp_sink
Xsnk2d nsum gn2 icp vss pfd_cp_sink
Xsnk3a nsum gn3 icp vss pfd_cp_sink
Xsnk3b nsum gn3 icp vss pfd_cp_sink
Xsnk3c nsum gn3 icp vss pfd_cp_sink
Xsnk3d nsum gn3 icp vss pfd_cp_sink
Xsnk3e nsum gn3 icp vss pfd_cp_sink
Xsnk3f nsum gn3 icp vss pfd_cp_sink
Xsnk3g nsum gn3 icp vss pfd_cp_sink
Xsnk3h nsum gn3 icp vss pfd_cp_sink

* source units, weights 1, 2, 4, 8
Xsrc0 psum gp0 vbp vdd pfd_cp_source
Xsrc1a psum gp1 vbp vdd pfd_cp_source
Xsrc1b psum gp1 vbp vdd pfd_cp_source
Xsrc2a psum gp2 vbp vdd pfd_cp_source
Xsrc2b psum gp2 vbp vdd pfd_cp_source
Xsrc2c psum gp2 vbp vdd pfd_cp_source
Xsrc2d psum gp2 vbp vdd pfd_cp_source
Xsrc3a psum gp3 vbp vdd pfd_cp_source
Xsrc3b psum gp3 vbp vdd pfd_cp_source
Xsrc3c psum gp3 vbp vdd pfd_cp_source
Xsrc3d psum gp3 vbp vdd pfd_cp_source
Xsrc3e psum gp3 vbp vdd pfd_cp_source
Xsrc3f psum gp3 vbp vdd pfd_cp_source
Xsrc3g psum gp3 vbp vdd pfd_cp_source
Xsrc3h psum gp3 vbp vdd pfd_cp_source

* unit reference
* the icp pin is the diode: the cascode sits inside the loop so the unit sees the same VDS
XrefN_c icp vcn ref_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XrefN_m ref_x icp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference, fed by one cascoded sink unit
Xref_snk vbp vcn icp vss pfd_cp_sink
XrefP_c vbp vcp refp_x vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XrefP_m refp_x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* quarter-unit legs of 2 uA, uncascoded so that the bias starts from icp alone
XcbN_a vbq icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* quarter of the PMOS unit, same density
XcbP_a vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XcbP_b vcn vbq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* weak diode, VGS of the cascode plus about 0.2 V for the unit mirror (simulated: 0.19 V)
XcbN_d vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XcbN_b vcp icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, VSG of the cascode plus about 0.25 V for the unit mirror (simulated: 0.29 V)
XcbP_d vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XoffN_icp icp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XoffP_vbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XoffP_vbq vbq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy-node buffer, also the comparator drive
Xbuf vdd vss cpout vbuf ibuf vcn vcp pd pdb pfd_cp_buffer
* 0.5 pF holds the dummy node through the short UP or DN imbalance at each edge
Xcdum vbuf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* preset gate to vmid
* n 2 / p 4 at L 0.15: under 1 kohm from 0.4 to 1.3 V, and a few pA off at 125 C
XcalN cpout cal vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XcalP cpout calb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* no estimated wire loads: the extracted layout supplies them for every subcircuit in this file
.ends pfd_cp


* switch gate driver
.subckt pfd_cp_inv a y vdd vss
* three times the size-1 inverter, drawn as four fingers. The PMOS switch gate is about
* 18 fF, and its wire adds 9.6 fF (extracted). Against the 1.5-times driver the sharper
* edges cut the nominal offset at ss_1v71_125C from 33.3 to 23.1 ps and the sigma of 20
* samples from 39.4 to 26.2 ps (extracted, pump bench, 2026-12-21).
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pfd_cp_inv


* reset delay stage
.subckt pfd_cp_delay a y vdd vss
* size 1 of tables/inverter_delay_ss_125C.csv, 37 to 42 ps into one like it at ss_1v71_125C;
* the last stage also drives both reset pins and both pulse gates
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends pfd_cp_delay


* true and complement with matched delay
.subckt pfd_cp_split a t c vdd vss
* pass gate, always on. Its size was tuned against the inverter below, when the flip-flop
* drove it, for under 1 fC per cycle at zero skew at tt. Behind the pulse gate, a PMOS of
* 0.42 or 1.68 moves the offset by under 3 ps (pump bench, tt_1v80_25C, 2026-12-21).
Xtn t vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp t vss a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inverter, half the switch driver. Doubling it and the pass gate moved no sample by more
* than 12 ps at ss_1v71_125C (extracted netlist with the widths scaled, pump bench samples
* at 0.40 V, 2026-12-21).
Xcn c a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcp c a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_cp_split


* unit enable, one per code bit
.subckt pfd_cp_select cp pdb en enb vcn vcp gn gp vdd vss
Xand cp pdb vss vss vdd vdd en sky130_fd_sc_hd__and2_1
Xnand cp pdb vss vss vdd vdd enb sky130_fd_sc_hd__nand2_1
* cascode gate lines are static, so minimum switches
XtgN_n gn en vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtgN_p gn enb vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XoffN gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtgP_n gp en vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XtgP_p gp enb vcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XoffP gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_cp_select


* 8 uA cascoded sink unit
.subckt pfd_cp_sink out casc gate vss
* gm/ID 11 at L 2 (2 uA/um), 1.2 mV sigma VT over 8 um2, tables/gmid_nfet_01v8_tt_25C.csv
Xm mid gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 16 at L 0.5, VDSAT near 0.1 V, tables/gmid_nfet_01v8_tt_25C.csv
Xc out casc mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pfd_cp_sink


* 8 uA cascoded source unit
.subckt pfd_cp_source out casc gate vdd
* gm/ID 11 at L 2 (0.4 uA/um), 0.9 mV sigma VT over 40 um2, tables/gmid_pfet_01v8_tt_25C.csv
Xm mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 14 at L 0.5 (0.8 uA/um), tables/gmid_pfet_01v8_tt_25C.csv
Xc out casc mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pfd_cp_source


* rail-to-rail unity-gain buffer
.subckt pfd_cp_buffer vdd vss in out ibuf vcn vcp pd pdb

* bias from ibuf
* 10 uA at 2.5 uA/um, gm/ID 13 at L 1, tables/gmid_nfet_01v8_tt_25C.csv
Xb_d ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_tn tailn ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_pn vpb ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.25 uA/um, gm/ID 12 at L 0.5, tables/gmid_pfet_01v8_tt_25C.csv
Xb_pd vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_tp tailp vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pairs, out on the diode side, in on the output side
* LVT on both so that the pairs overlap from 0.7 to 1.1 V at 1.71 V
* gm/ID 17 at L 0.5 (1.25 uA/um), tables/gmid_nfet_01v8_lvt_tt_25C.csv
Xin_n1 top1 out tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_n2 top2 in tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 15 at L 0.5 (0.25 uA/um), well tied to the tail, tables/gmid_pfet_01v8_lvt_tt_25C.csv
Xin_p1 bot1 out tailp tailp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_p2 bot2 in tailp tailp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folded summing stage
* 20 uA tops, twice a tail, so the NMOS pair never starves them
Xsum_t1 top1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsum_t2 top2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascodes at the pump unit densities, so vcp and vcn bias them too
Xsum_tc1 x vcp top1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsum_tc2 y vcp top2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsum_bc1 x vcn bot1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsum_bc2 y vcn bot2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* low-voltage cascode mirror, 2.5 uA/um, gm/ID 13 at L 1, tables/gmid_nfet_01v8_tt_25C.csv
Xsum_b1 bot1 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsum_b2 bot2 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-A output, 100 uA covers the full 80 uA pump current either way
* gm/ID 10 at L 0.5 (2.5 uA/um), tables/gmid_pfet_01v8_tt_25C.csv
Xout_p out y vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ten times the ibuf diode
Xout_n out ibuf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Miller compensation
* 0.5 pF: under 0.7 dB of closed-loop peaking at every corner, 30 to 110 MHz bandwidth
Xcc y out sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* power-down clamps
Xoff_ibuf ibuf pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_vpb vpb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_y y pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd_cp_buffer
