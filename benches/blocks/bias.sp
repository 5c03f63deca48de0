* Bias block bench
.option method=trap

* supply the block from its own source for power
Vsup_dut vdd_dut 0 {vdd}
Vsup_drv vdd_drv 0 {vdd}

* release pd at 1 us and raise cal at 3 us, both through kit buffers
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
Xpdbuf pd_src 0 0 vdd_drv vdd_drv pd sky130_fd_sc_hd__buf_2
Vcal cal_src 0 pwl(0 0 3u 0 3.0002u {vdd})
Xcalbuf cal_src 0 0 vdd_drv vdd_drv cal sky130_fd_sc_hd__buf_2
Xcalinv cal_src 0 0 vdd_drv vdd_drv calb sky130_fd_sc_hd__inv_2

* clock the comparator load at 50 MHz
Vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xrefbuf ref_src 0 0 vdd_drv vdd_drv ref sky130_fd_sc_hd__buf_2

* device under test
Xdut vdd_dut 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias

* sink each current pin into an NMOS diode through a 0 V meter
Vm_icp icp icp_d 0
Xd_icp icp_d icp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibuf ibuf ibuf_d 0
Xd_ibuf ibuf_d ibuf_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_iptat iptat iptat_d 0
Xd_iptat iptat_d iptat_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ictat ictat ictat_d 0
Xd_ictat ictat_d ictat_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_islew islew islew_d 0
Xd_islew islew_d islew_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load vmid with the cal gate of pfd_cp and 30 pF, held at 0 V until cal
Xtg_n vmid cal preset 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtg_p vmid calb preset vdd_drv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload preset 0 30p
.ic v(preset)=0

* load the thresholds with the window comparator, vbuf parked mid-window
Vvbuf vbuf_src 0 {0.47*vdd}
Rvbuf vbuf_src vbuf 5k
Xwin vdd_drv 0 ref vbuf vwin_hi vwin_lo above below window_comparator

* step the vmid load by 20 uA at 4.2 us to check stability
Istep vmid 0 pulse(0 20u 4.2u 1n 1n 1 2)

* bias two filter segments at 0.1 V to get R2 at this corner
Vr2 r2_top 0 0.1
Xr2a r2_top r2_mid 0 sky130_fd_pr__res_high_po w=1.41 l=20
Xr2b r2_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20

* bias one ladder unit at 0.1 V to get the ladder current
Vru ru_top 0 0.1
Xru ru_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=13

.control
set num_threads=1
echo "bias: power-down, start-up and preset with 30 pF"
tran 1n 5u

* read the levels in power-down, just before pd falls
meas tran off_icp find i(vm_icp) at=0.95u
meas tran off_ibuf find i(vm_ibuf) at=0.95u
meas tran off_iptat find i(vm_iptat) at=0.95u
meas tran off_ictat find i(vm_ictat) at=0.95u
meas tran off_islew find i(vm_islew) at=0.95u
meas tran off_idd find i(vsup_dut) at=0.95u
let off_na = 1e9*(abs(off_icp)+abs(off_ibuf)+abs(off_iptat)+abs(off_ictat)+abs(off_islew))
let off_power_nw = -1e9*off_idd*v(vdd_dut)[0]

* average the settled currents and voltages before cal
meas tran icp_a avg i(vm_icp) from=2.7u to=2.95u
meas tran ibuf_a avg i(vm_ibuf) from=2.7u to=2.95u
meas tran iptat_a avg i(vm_iptat) from=2.7u to=2.95u
meas tran ictat_a avg i(vm_ictat) from=2.7u to=2.95u
meas tran islew_a avg i(vm_islew) from=2.7u to=2.95u
meas tran vmid_v avg v(vmid) from=2.7u to=2.95u
meas tran vwin_hi_v avg v(vwin_hi) from=2.7u to=2.95u
meas tran vwin_lo_v avg v(vwin_lo) from=2.7u to=2.95u
meas tran vwin_hi_pp pp v(vwin_hi) from=2.7u to=2.95u
meas tran vwin_lo_pp pp v(vwin_lo) from=2.7u to=2.95u
meas tran vdd_v avg v(vdd_dut) from=2.7u to=2.95u
meas tran idd_a avg i(vsup_dut) from=2.7u to=2.95u
meas tran r2_a avg i(vr2) from=2.7u to=2.95u
meas tran ru_a avg i(vru) from=2.7u to=2.95u
meas tran icp_pin_v avg v(icp_d) from=2.7u to=2.95u
meas tran ictat_pin_v avg v(ictat_d) from=2.7u to=2.95u
let icp_ua = 1e6*icp_a
let ibuf_ua = 1e6*ibuf_a
let iptat_ua = 1e6*iptat_a
let ictat_ua = 1e6*ictat_a
let islew_ua = 1e6*islew_a
let r2_kohm = -0.1/r2_a/1000
let icp_r2_mv = icp_ua*r2_kohm
let power_uw = -1e6*idd_a*vdd_v
let ladder_ua = -1e6*(vwin_hi_v-vwin_lo_v)*ru_a/0.1/14
let vmid_ratio = vmid_v/vdd_v
let vwin_hi_ratio = vwin_hi_v/vdd_v
let vwin_lo_ratio = vwin_lo_v/vdd_v
let vwin_hi_pp_mv = 1e3*vwin_hi_pp
let vwin_lo_pp_mv = 1e3*vwin_lo_pp

* time the start-up from pd falling to the last exit from 1% (10 mV for vmid)
meas tran t_pd when v(pd)=0.9 fall=1
let err_icp = abs(i(vm_icp)-icp_a)-0.01*abs(icp_a)
let err_iptat = abs(i(vm_iptat)-iptat_a)-0.01*abs(iptat_a)
let err_ictat = abs(i(vm_ictat)-ictat_a)-0.01*abs(ictat_a)
let err_vmid = abs(v(vmid)-vmid_v)-0.01
meas tran t_icp when err_icp=0 cross=last from=1u to=2.95u
meas tran t_iptat when err_iptat=0 cross=last from=1u to=2.95u
meas tran t_ictat when err_ictat=0 cross=last from=1u to=2.95u
meas tran t_vmid when err_vmid=0 cross=last from=1u to=2.95u
let startup_us = 1e6*(t_icp-t_pd)
let settle_iptat_us = 1e6*(t_iptat-t_pd)
let settle_ictat_us = 1e6*(t_ictat-t_pd)
let settle_vmid_us = 1e6*(t_vmid-t_pd)

* time the preset from cal rising to the last exit of the load from 10 mV of vmid
meas tran t_cal when v(cal)=0.9 rise=1
let err_pre = abs(v(preset)-vmid_v)-0.01
meas tran t_pre when err_pre=0 cross=last from=3u to=4.15u
let preset_us = 1e6*(t_pre-t_cal)

* measure the dip and the overshoot after the load step
meas tran step_min min v(vmid) from=4.2u to=4.95u
meas tran step_max max v(vmid) from=4.25u to=4.95u
meas tran step_end avg v(vmid) from=4.8u to=4.95u
let step_dip_mv = 1e3*(step_end-step_min)
let step_overshoot_pct = 100*(step_max-step_end)/(step_end-step_min)

print icp_ua icp_r2_mv r2_kohm ibuf_ua iptat_ua ictat_ua islew_ua icp_pin_v ictat_pin_v
print ladder_ua vmid_v vwin_hi_v vwin_lo_v vmid_ratio vwin_hi_ratio vwin_lo_ratio vwin_hi_pp_mv vwin_lo_pp_mv
print startup_us settle_iptat_us settle_ictat_us settle_vmid_us preset_us power_uw off_na off_power_nw
print step_dip_mv step_overshoot_pct

* keep what the later runs need, because each run opens a new plot
set vmid_keep = "$&vmid_v"
let shift = 0.45-icp_pin_v
set icp_lo_shift = "$&shift"
let shift = 1.1-icp_pin_v
set icp_hi_shift = "$&shift"
let shift = 0.45-ictat_pin_v
set ictat_lo_shift = "$&shift"
let shift = 1.1-ictat_pin_v
set ictat_hi_shift = "$&shift"

* repeat the preset and the load step with 10 pF and with no load capacitance
echo "bias: preset and load step with 10 pF"
alter cload 10p
tran 1n 5u
let err_pre = abs(v(preset)-$vmid_keep)-0.01
meas tran t_cal10 when v(cal)=0.9 rise=1
meas tran t_pre10 when err_pre=0 cross=last from=3u to=4.15u
meas tran pre10_max max v(vmid) from=3u to=4.15u
meas tran step10_min min v(vmid) from=4.2u to=4.95u
meas tran step10_max max v(vmid) from=4.25u to=4.95u
meas tran step10_end avg v(vmid) from=4.8u to=4.95u
let preset10_us = 1e6*(t_pre10-t_cal10)
let preset10_peak_mv = 1e3*(pre10_max-step10_end)
let step10_overshoot_pct = 100*(step10_max-step10_end)/(step10_end-step10_min)
print preset10_us preset10_peak_mv step10_overshoot_pct

echo "bias: preset and load step with no load capacitance"
alter cload 1f
tran 1n 5u
meas tran step0_min min v(vmid) from=4.2u to=4.95u
meas tran step0_max max v(vmid) from=4.25u to=4.95u
meas tran step0_end avg v(vmid) from=4.8u to=4.95u
meas tran pre0_min min v(vmid) from=3u to=4.15u
meas tran pre0_max max v(vmid) from=3u to=4.15u
let step0_dip_mv = 1e3*(step0_end-step0_min)
let step0_overshoot_pct = 100*(step0_max-step0_end)/(step0_end-step0_min)
let preset0_dev_mv = 1e3*(pre0_max-pre0_min)
print step0_dip_mv step0_overshoot_pct preset0_dev_mv

* shift the icp and ictat pins to 0.45 V, then to 1.1 V, with their meters
echo "bias: output compliance"
alter vm_icp dc = $icp_lo_shift
alter vm_ictat dc = $ictat_lo_shift
tran 1n 2.5u
meas tran icp_lo avg i(vm_icp) from=2.2u to=2.45u
meas tran ictat_lo avg i(vm_ictat) from=2.2u to=2.45u
set icp_lo = "$&icp_lo"
set ictat_lo = "$&ictat_lo"
alter vm_icp dc = $icp_hi_shift
alter vm_ictat dc = $ictat_hi_shift
tran 1n 2.5u
meas tran icp_hi avg i(vm_icp) from=2.2u to=2.45u
meas tran ictat_hi avg i(vm_ictat) from=2.2u to=2.45u
let icp_compliance_pct = 100*(icp_hi-$icp_lo)/$icp_lo
let ictat_compliance_pct = 100*(ictat_hi-$ictat_lo)/$ictat_lo
print icp_compliance_pct ictat_compliance_pct
alter vm_icp dc = 0
alter vm_ictat dc = 0

* sweep the reference currents over -40, 25 and 125 C at this process and supply
echo "bias: temperature sweep"
set temp=-40
tran 1n 2.5u
meas tran ip_cold avg i(vm_iptat) from=2.2u to=2.45u
meas tran ic_cold avg i(vm_ictat) from=2.2u to=2.45u
set ip_cold = "$&ip_cold"
set ic_cold = "$&ic_cold"
set temp=25
tran 1n 2.5u
meas tran ip_room avg i(vm_iptat) from=2.2u to=2.45u
meas tran ic_room avg i(vm_ictat) from=2.2u to=2.45u
set ip_room = "$&ip_room"
set ic_room = "$&ic_room"
set temp=125
tran 1n 2.5u
meas tran ip_hot avg i(vm_iptat) from=2.2u to=2.45u
meas tran ic_hot avg i(vm_ictat) from=2.2u to=2.45u
let iptat_m40c_ua = 1e6*$ip_cold
let iptat_25c_ua = 1e6*$ip_room
let iptat_125c_ua = 1e6*ip_hot
let ictat_m40c_ua = 1e6*$ic_cold
let ictat_25c_ua = 1e6*$ic_room
let ictat_125c_ua = 1e6*ic_hot

* report the departure of the 25 C point from the line through the ends
let iptat_bow_pct = 100*(iptat_25c_ua-(iptat_m40c_ua+(iptat_125c_ua-iptat_m40c_ua)*65/165))/iptat_25c_ua
let ictat_bow_pct = 100*(ictat_25c_ua-(ictat_m40c_ua+(ictat_125c_ua-ictat_m40c_ua)*65/165))/ictat_25c_ua
print iptat_m40c_ua iptat_25c_ua iptat_125c_ua ictat_m40c_ua ictat_25c_ua ictat_125c_ua
print iptat_bow_pct ictat_bow_pct
quit
.endc
.end
