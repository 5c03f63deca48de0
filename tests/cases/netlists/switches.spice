* pfd_cp, extracted by Magic, with the UP switch in two fingers drawn source first
.subckt pfd_cp vdd vss cpout vbuf ibuf
X3 psum upb cpout vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X7 cpout upb psum vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X8 vbuf upd psum vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X9 cpout dn nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X10 vbuf dnb nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X11 xbuf_top1 cpout xbuf_tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X12 ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X13 xbuf_y vbuf sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cw0 cpout vss 3f
.ends pfd_cp
