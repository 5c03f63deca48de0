* Output buffer, prescaler and counter bench
.param fin=1e9 m=10
.param tper={1/fin}
.param tstart=40n
.param nfb=5
.param nedge={floor(tstart*fin)}
.param tstop={tstart + (nfb + 1)*2*m/fin + 2*tper}
.param bit0={m - 2*floor(m/2)}
.param bit1={floor(m/2) - 2*floor(m/4)}
.param bit2={floor(m/4) - 2*floor(m/8)}
.param bit3={floor(m/8) - 2*floor(m/16)}
.option method=trap

* power each block from its own source to split the power
Vsup_buf vdd_buf 0 {vdd}
Vsup_pre vdd_pre 0 {vdd}
Vsup_cnt vdd_cnt 0 {vdd}
Vsup_drv vdd_drv 0 {vdd}

* drive the clock through a kit clock buffer, standing in for the VCO restorer
Vclk clk_src 0 pulse(0 {vdd} {0.25*tper} 30p 30p {0.5*tper - 30p} {tper})
Xdrv clk_src 0 0 vdd_drv vdd_drv vco_out sky130_fd_sc_hd__clkbuf_1

* drive the modulus bits through kit buffers
Vm0 m0_src 0 {bit0*vdd}
Vm1 m1_src 0 {bit1*vdd}
Vm2 m2_src 0 {bit2*vdd}
Vm3 m3_src 0 {bit3*vdd}
Xbm0 m0_src 0 0 vdd_drv vdd_drv m0 sky130_fd_sc_hd__buf_2
Xbm1 m1_src 0 0 vdd_drv vdd_drv m1 sky130_fd_sc_hd__buf_2
Xbm2 m2_src 0 0 vdd_drv vdd_drv m2 sky130_fd_sc_hd__buf_2
Xbm3 m3_src 0 0 vdd_drv vdd_drv m3 sky130_fd_sc_hd__buf_2

* hold power-down low through a kit buffer
Vpd pd_src 0 0
Xbpd pd_src 0 0 vdd_drv vdd_drv pd sky130_fd_sc_hd__buf_2

* connect the blocks under test, with the clk_out receiver as a plain 0.5 pF
Xbuf vdd_buf 0 vco_out tap clk_out out_buffer
Cload clk_out 0 0.5p
Xpre vdd_pre 0 tap pd pre_out prescaler
Xcnt vdd_cnt 0 pre_out m0 m1 m2 m3 pd fb counter

* load fb with a PFD flip-flop clock pin, a logic input and the route between them
Xpfd fb vdd_drv vdd_drv 0 0 vdd_drv vdd_drv pfd_q sky130_fd_sc_hd__dfrtp_1
Xlogic fb 0 0 vdd_drv vdd_drv logic_fb sky130_fd_sc_hd__buf_1
Cfb_route fb 0 10f

.tran 10p {tstop}

* measure the fb period over nfb periods, and the shortest and longest single period
.meas tran fb_span trig v(fb) val={vdd/2} td={tstart} rise=1 targ v(fb) val={vdd/2} td={tstart} rise={nfb+1}
.meas tran fb_period_ns param={fb_span/nfb*1e9}
.meas tran fb_period_error_ps param={(fb_span/nfb - 2*m/fin)*1e12}
.meas tran fb_p1 trig v(fb) val={vdd/2} td={tstart} rise=1 targ v(fb) val={vdd/2} td={tstart} rise=2
.meas tran fb_p2 trig v(fb) val={vdd/2} td={tstart} rise=2 targ v(fb) val={vdd/2} td={tstart} rise=3
.meas tran fb_p3 trig v(fb) val={vdd/2} td={tstart} rise=3 targ v(fb) val={vdd/2} td={tstart} rise=4
.meas tran fb_p4 trig v(fb) val={vdd/2} td={tstart} rise=4 targ v(fb) val={vdd/2} td={tstart} rise=5
.meas tran fb_p5 trig v(fb) val={vdd/2} td={tstart} rise=5 targ v(fb) val={vdd/2} td={tstart} rise=6
.meas tran fb_period_min_ns param={min(min(min(fb_p1, fb_p2), min(fb_p3, fb_p4)), fb_p5)*1e9}
.meas tran fb_period_max_ns param={max(max(max(fb_p1, fb_p2), max(fb_p3, fb_p4)), fb_p5)*1e9}

* measure the fb edges on its third pulse, counted from time zero
.meas tran fb_rise trig v(fb) val={0.2*vdd} rise=3 targ v(fb) val={0.8*vdd} rise=3
.meas tran fb_fall trig v(fb) val={0.8*vdd} fall=3 targ v(fb) val={0.2*vdd} fall=3
.meas tran fb_rise_ps param={fb_rise*1e12}
.meas tran fb_fall_ps param={fb_fall*1e12}

* measure the prescaler period over ten of its cycles
.meas tran pre_span trig v(pre_out) val={vdd/2} td={tstart} rise=1 targ v(pre_out) val={vdd/2} td={tstart} rise=11
.meas tran pre_period_ns param={pre_span/10*1e9}

* measure 20-80% edges at the output, the tap and the driver
* Count edges from time zero on both trigger and target so they fall on one edge.
.meas tran out_rise trig v(clk_out) val={0.2*vdd} rise={nedge} targ v(clk_out) val={0.8*vdd} rise={nedge}
.meas tran out_fall trig v(clk_out) val={0.8*vdd} fall={nedge} targ v(clk_out) val={0.2*vdd} fall={nedge}
.meas tran out_rise_ps param={out_rise*1e12}
.meas tran out_fall_ps param={out_fall*1e12}
.meas tran tap_rise trig v(tap) val={0.2*vdd} rise={nedge} targ v(tap) val={0.8*vdd} rise={nedge}
.meas tran tap_fall trig v(tap) val={0.8*vdd} fall={nedge} targ v(tap) val={0.2*vdd} fall={nedge}
.meas tran tap_rise_ps param={tap_rise*1e12}
.meas tran tap_fall_ps param={tap_fall*1e12}
.meas tran in_rise trig v(vco_out) val={0.2*vdd} rise={nedge} targ v(vco_out) val={0.8*vdd} rise={nedge}
.meas tran in_fall trig v(vco_out) val={0.8*vdd} fall={nedge} targ v(vco_out) val={0.2*vdd} fall={nedge}
.meas tran in_rise_ps param={in_rise*1e12}
.meas tran in_fall_ps param={in_fall*1e12}

* measure the duty cycle at the driver and at the output
.meas tran in_high trig v(vco_out) val={vdd/2} rise={nedge} targ v(vco_out) val={vdd/2} fall={nedge}
.meas tran out_high trig v(clk_out) val={vdd/2} rise={nedge} targ v(clk_out) val={vdd/2} fall={nedge}
.meas tran in_duty_pct param={in_high*fin*100}
.meas tran out_duty_pct param={out_high*fin*100}

* average the supply currents over whole fb periods
.meas tran i_buf avg i(Vsup_buf) from={tstart} to={tstart + nfb*2*m/fin}
.meas tran i_pre avg i(Vsup_pre) from={tstart} to={tstart + nfb*2*m/fin}
.meas tran i_cnt avg i(Vsup_cnt) from={tstart} to={tstart + nfb*2*m/fin}
.meas tran power_mw_out_buffer param={-i_buf*vdd*1e3}
.meas tran power_mw_prescaler param={-i_pre*vdd*1e3}
.meas tran power_mw_counter param={-i_cnt*vdd*1e3}

.control
set num_threads=1
.endc
.end
