pfd_cp bench: steered pump current against the output voltage
.param m=10
.param tramp=1u vlo=0.2 vhi=1.7

* supplies: the block alone on vdd
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vaux vaux 0 {vdd}

* one ref edge holds UP on for the rising sweep, then two fb edges leave DN on for the falling sweep
vrefs refs 0 pwl(0 0 1n 0 1.1n {vdd})
vfbs fbs 0 pwl(0 0 1.02u 0 1.0201u {vdd} 1.03u {vdd} 1.0301u 0 1.04u 0 1.0401u {vdd})
xbref refs 0 0 vdig vdig ref sky130_fd_sc_hd__clkbuf_4
xbfb fbs 0 0 vdig vdig fb sky130_fd_sc_hd__clkbuf_4

* pump code from m
vcode0 code0 0 {vdd*(m-2*floor(m/2))}
vcode1 code1 0 {vdd*(floor(m/2)-2*floor(m/4))}
vcode2 code2 0 {vdd*(floor(m/4)-2*floor(m/8))}
vcode3 code3 0 {vdd*(floor(m/8)-2*floor(m/16))}
xbc0 code0 0 0 vdig vdig cp0 sky130_fd_sc_hd__buf_1
xbc1 code1 0 0 vdig vdig cp1 sky130_fd_sc_hd__buf_1
xbc2 code2 0 0 vdig vdig cp2 sky130_fd_sc_hd__buf_1
xbc3 code3 0 0 vdig vdig cp3 sky130_fd_sc_hd__buf_1
vcals cals 0 0
vpds pds 0 0
xbcal cals 0 0 vdig vdig cal sky130_fd_sc_hd__buf_1
xbpd pds 0 0 vdig vdig pd sky130_fd_sc_hd__buf_1

* bias block, with diode loads on the currents this block does not use
xbias vaux 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias
xnptat iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnctat ictat ictat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnslew islew islew 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output forced by a slow ramp: up, then down
vout cpout 0 pwl(0 0.85 5n 0.85 10n {vlo} {10n+tramp} {vhi} 1.05u {vhi} {1.05u+tramp} {vlo})
xdut vdd 0 ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp
cvbuf vbuf 0 20f

.control
set num_threads=1
tran 2n 2.06u

* convert each voltage to its time on the two ramps
let iout = i(vout)
let tu040 = 10n + (0.40 - 0.2) / 1.5 * 1u
let tu085 = 10n + (0.85 - 0.2) / 1.5 * 1u
let tu130 = 10n + (1.30 - 0.2) / 1.5 * 1u
let td040 = 1.05u + (1.7 - 0.40) / 1.5 * 1u
let td085 = 1.05u + (1.7 - 0.85) / 1.5 * 1u
let td130 = 1.05u + (1.7 - 1.30) / 1.5 * 1u
meas tran up_a find iout at=$&tu040
meas tran up_b find iout at=$&tu085
meas tran up_c find iout at=$&tu130
meas tran dn_a find iout at=$&td040
meas tran dn_b find iout at=$&td085
meas tran dn_c find iout at=$&td130
* buffer error while it takes the whole steered current, on the DN sweep
* buffer error while it takes the whole steered current, on the DN sweep
meas tran buf_a find v(vbuf) at=$&td040
meas tran buf_c find v(vbuf) at=$&td130

* report
let up_ua_040 = up_a * 1e6
let up_ua_085 = up_b * 1e6
let up_ua_130 = up_c * 1e6
let dn_ua_040 = -dn_a * 1e6
let dn_ua_085 = -dn_b * 1e6
let dn_ua_130 = -dn_c * 1e6
let mismatch_pct_040 = 200 * (up_a + dn_a) / (up_a - dn_a)
let mismatch_pct_085 = 200 * (up_b + dn_b) / (up_b - dn_b)
let mismatch_pct_130 = 200 * (up_c + dn_c) / (up_c - dn_c)
let buf_loaded_mv_040 = (buf_a - 0.40) * 1000
let buf_loaded_mv_130 = (buf_c - 1.30) * 1000
print up_ua_040 up_ua_085 up_ua_130 dn_ua_040 dn_ua_085 dn_ua_130
print mismatch_pct_040 mismatch_pct_085 mismatch_pct_130 buf_loaded_mv_040 buf_loaded_mv_130
.endc
.end
