* Spikel top level

.subckt spikel_pll vdd vss ref clk_out fb m0 m1 m2 m3 cp0 cp1 cp2 cp3
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast cal pd above below

* references
Xbias vdd vss pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias

* phase detector, pump and filter
Xpump vdd vss ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp
Xfilter cpout vctrl vss loop_filter

* oscillator and output
Xvco vdd vss vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast pd iptat ictat islew ring vco
Xout vdd vss ring tap clk_out out_buffer

* feedback divider
Xpre vdd vss tap pd half prescaler
Xcount vdd vss half m0 m1 m2 m3 pd fb counter

* drift window
Xwindow vdd vss ref vbuf vwin_hi vwin_lo above below window_comparator

* wire estimates between blocks
cw_ref ref vss 5f
cw_fb fb vss 10f
cw_vbuf vbuf vss 10f
cw_vmid vmid vss 10f
cw_ring ring vss 3f
cw_tap tap vss 5f
cw_half half vss 5f

.ends spikel_pll
