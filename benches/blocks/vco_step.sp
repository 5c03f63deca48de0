* VCO slow band step bench
.param vc=0.85 band=4 fast=0
.param tstep=1u
.option method=trap

* supplies: the VCO on its own source
Vsup_dut vdd_dut 0 {vdd}
Vsup_drv vdd_drv 0 {vdd}

* band bits through kit buffers; bt4 rises at tstep, so band 4 steps to 5
Vb0 b0_src 0 {vdd*min(max(band - 0, 0), 1)}
Vb1 b1_src 0 {vdd*min(max(band - 1, 0), 1)}
Vb2 b2_src 0 {vdd*min(max(band - 2, 0), 1)}
Vb3 b3_src 0 {vdd*min(max(band - 3, 0), 1)}
Vb4 b4_src 0 pwl(0 0 {tstep} 0 {tstep + 0.2n} {vdd})
Vb5 b5_src 0 0
Vb6 b6_src 0 0
Xbb0 b0_src 0 0 vdd_drv vdd_drv bt0 sky130_fd_sc_hd__buf_2
Xbb1 b1_src 0 0 vdd_drv vdd_drv bt1 sky130_fd_sc_hd__buf_2
Xbb2 b2_src 0 0 vdd_drv vdd_drv bt2 sky130_fd_sc_hd__buf_2
Xbb3 b3_src 0 0 vdd_drv vdd_drv bt3 sky130_fd_sc_hd__buf_2
Xbb4 b4_src 0 0 vdd_drv vdd_drv bt4 sky130_fd_sc_hd__buf_2
Xbb5 b5_src 0 0 vdd_drv vdd_drv bt5 sky130_fd_sc_hd__buf_2
Xbb6 b6_src 0 0 vdd_drv vdd_drv bt6 sky130_fd_sc_hd__buf_2

* band_fast high for the first 120 ns so the band gates settle, then low for the step
Vfast fast_src 0 pwl(0 {vdd} 120n {vdd} 120.2n {vdd*fast})
Xbfast fast_src 0 0 vdd_drv vdd_drv band_fast sky130_fd_sc_hd__buf_2

* power-down falls at 10 ns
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 7u

* time every 20th rising edge of out from 0.3 us on; stop one chunk short of the last
* edge, so that no measure fails (a failed measure would also keep its old value)
let chunk = 20
let npts = 400
let edge_t = vector(npts)
let count = 0
let k = 1
meas tran t_last when v(out)=0.9 rise=last > /dev/null
while count lt npts
  meas tran t_edge when v(out)=0.9 rise=$&k td=0.3u > /dev/null
  let edge_t[count] = t_edge
  let count = count + 1
  let k = k + chunk
  if count gt 1
    if 2.2*edge_t[count - 1] - 1.2*edge_t[count - 2] gt t_last
      break
    end
  end
end

* frequency of each chunk against the chunk's mid time
let nf = count - 1
let f_t = vector(nf)
let t_mid = vector(nf)
let i = 0
while i lt nf
  let f_t[i] = chunk/(edge_t[i + 1] - edge_t[i])/1e6
  let t_mid[i] = 0.5*(edge_t[i + 1] + edge_t[i])
  let i = i + 1
end

* levels before the step and at the end of the run
let f_sum = 0
let n_sum = 0
let i = 0
while i lt nf
  if t_mid[i] gt 0.5u
    if t_mid[i] lt 1u
      let f_sum = f_sum + f_t[i]
      let n_sum = n_sum + 1
    end
  end
  let i = i + 1
end
let f_before = f_sum/n_sum
let f_after = (f_t[nf - 1] + f_t[nf - 2] + f_t[nf - 3])/3
let f10 = f_before + 0.1*(f_after - f_before)
let f90 = f_before + 0.9*(f_after - f_before)

* first chunks past the 10% and 90% levels, interpolated
let t10 = 0
let t90 = 0
let i = 1
while i lt nf
  if t10 eq 0
    if f_t[i] ge f10
      let t10 = t_mid[i - 1] + (f10 - f_t[i - 1])*(t_mid[i] - t_mid[i - 1])/(f_t[i] - f_t[i - 1])
    end
  end
  if t90 eq 0
    if f_t[i] ge f90
      let t90 = t_mid[i - 1] + (f90 - f_t[i - 1])*(t_mid[i] - t_mid[i - 1])/(f_t[i] - f_t[i - 1])
    end
  end
  let i = i + 1
end

* largest drop between chunks after the step: negative means the ramp is not monotonic
let worst_drop = 0
let i = 1
while i lt nf
  if t_mid[i] gt 1u
    let drop = f_t[i] - f_t[i - 1]
    if drop lt worst_drop
      let worst_drop = drop
    end
  end
  let i = i + 1
end

let step_us = (t90 - t10)*1e6
let start_us = (t10 - 1u)*1e6
let step_pct = 100*(f_after/f_before - 1)
echo "f_before_mhz = $&f_before"
echo "f_after_mhz = $&f_after"
echo "step_pct = $&step_pct"
echo "t10_us = $&start_us"
echo "step_us = $&step_us"
echo "worst_drop_mhz = $&worst_drop"
print t_mid f_t > step_freq.txt
.endc
.end
