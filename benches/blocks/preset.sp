Preset path from 0 V: bias, pump cal gate and loop filter
.option method=trap

* the IP's blocks on their own supply, drivers apart
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* release pd at 0.2 us; cal is high from the start, as the sequencer holds it in BIAS
vpd_src pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0)
xpd pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
vcal_src cal_src 0 {vdd}
xcal cal_src 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_2
vcode_src code_src 0 {vdd}
vzero_src zero_src 0 0
xcp0 zero_src 0 0 vdrv vdrv cp0 sky130_fd_sc_hd__buf_2
xcp1 code_src 0 0 vdrv vdrv cp1 sky130_fd_sc_hd__buf_2
xcp2 zero_src 0 0 vdrv vdrv cp2 sky130_fd_sc_hd__buf_2
xcp3 code_src 0 0 vdrv vdrv cp3 sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
xref ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4
xfb ref_src 0 0 vdrv vdrv fb sky130_fd_sc_hd__clkbuf_4
xrefw ref_src 0 0 vdrv vdrv refw sky130_fd_sc_hd__clkbuf_4

* bias, pump and filter from 0 V, the VCO input powered down as the filter's load
xbias vdd 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias
xpump vdd 0 ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp
xfilter cpout vctrl 0 loop_filter
xband zero_src 0 0 vdrv vdrv band0 sky130_fd_sc_hd__buf_2
xvcopd code_src 0 0 vdrv vdrv vcopd sky130_fd_sc_hd__buf_2
xvco vdd 0 vctrl band0 band0 band0 band0 band0 band0 band0 band0 vcopd iptat ictat islew ring vco
xwindow vdd 0 refw vbuf vwin_hi vwin_lo above below window_comparator
.ic v(cpout)=0 v(vctrl)=0 v(xfilter.zero)=0 v(xfilter.r2mid)=0 v(xfilter.r3a)=0 v(xfilter.r3b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u uic
wrdata preset.txt v(pd) v(vmid) v(cpout) v(xfilter.zero) v(vctrl)
let cpout_error = abs(v(cpout) - v(vmid))
let zero_error = abs(v(xfilter.zero) - v(vmid))
meas tran cpout_settled when cpout_error=0.01 fall=last
meas tran zero_settled when zero_error=0.01 fall=last
let preset_cpout_us = (cpout_settled - 0.2u) * 1e6
let preset_c2_us = (zero_settled - 0.2u) * 1e6
meas tran vmid_final find v(vmid) at=3u
meas tran vctrl_final find v(vctrl) at=3u
print preset_cpout_us preset_c2_us vmid_final vctrl_final
.endc
.end
