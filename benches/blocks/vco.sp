* VCO tuning point bench
.param vc=0.85 band=4 fast=0
* measure from 1 us: the bias block takes up to 0.69 us to start after pd falls (ss_1v71_m40C)
.param tmeas=1u
.option method=trap

* supplies: the VCO on its own source for power
Vsup_dut vdd_dut 0 {vdd}
Vsup_drv vdd_drv 0 {vdd}

* band bits, thermometer coded from band, through kit buffers
Vb0 b0_src 0 {vdd*min(max(band - 0, 0), 1)}
Vb1 b1_src 0 {vdd*min(max(band - 1, 0), 1)}
Vb2 b2_src 0 {vdd*min(max(band - 2, 0), 1)}
Vb3 b3_src 0 {vdd*min(max(band - 3, 0), 1)}
Vb4 b4_src 0 {vdd*min(max(band - 4, 0), 1)}
Vb5 b5_src 0 {vdd*min(max(band - 5, 0), 1)}
Vb6 b6_src 0 {vdd*min(max(band - 6, 0), 1)}
Xbb0 b0_src 0 0 vdd_drv vdd_drv bt0 sky130_fd_sc_hd__buf_2
Xbb1 b1_src 0 0 vdd_drv vdd_drv bt1 sky130_fd_sc_hd__buf_2
Xbb2 b2_src 0 0 vdd_drv vdd_drv bt2 sky130_fd_sc_hd__buf_2
Xbb3 b3_src 0 0 vdd_drv vdd_drv bt3 sky130_fd_sc_hd__buf_2
Xbb4 b4_src 0 0 vdd_drv vdd_drv bt4 sky130_fd_sc_hd__buf_2
Xbb5 b5_src 0 0 vdd_drv vdd_drv bt5 sky130_fd_sc_hd__buf_2
Xbb6 b6_src 0 0 vdd_drv vdd_drv bt6 sky130_fd_sc_hd__buf_2
* band_fast held high for the first 120 ns so the band gates settle, then set from fast
Vfast fast_src 0 pwl(0 {vdd} 120n {vdd} 120.2n {vdd*fast})
Xbfast fast_src 0 0 vdd_drv vdd_drv band_fast sky130_fd_sc_hd__buf_2

* power-down falls at 10 ns, so the bias block starts up in the run
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Xbpd pd_src 0 0 vdd_drv vdd_drv pd sky130_fd_sc_hd__buf_2

* control voltage through R3 and C3 of the filter
Vc vc_src 0 {vc}
Xr3 vc_src vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=42
Xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* bias block, with NMOS diodes standing in for the pump's icp and ibuf inputs
Xbias vdd_drv 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias
Xd_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_ibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut vdd_dut 0 vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast pd iptat ictat islew out vco

* real loads: output chain into 0.5 pF, prescaler and counter at M = 10
Xbuf vdd_drv 0 out tap clk_out out_buffer
Cload clk_out 0 0.5p
Xpre vdd_drv 0 tap pd half prescaler
Xcnt vdd_drv 0 half 0 vdd_drv 0 vdd_drv pd fb counter

.tran 20p {tmeas + 0.16u}

* frequency over 30 cycles of out, and the VCO supply power over 100 ns
.meas tran span trig v(out) val={vdd/2} td={tmeas} rise=1 targ v(out) val={vdd/2} td={tmeas} rise=31
.meas tran freq_mhz param={30/span/1e6}
.meas tran idd avg i(vsup_dut) from={tmeas} to={tmeas + 0.1u}
.meas tran power_mw param={-idd*vdd*1e3}

.control
set num_threads=1
.endc
.end
