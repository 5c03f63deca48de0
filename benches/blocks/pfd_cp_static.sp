pfd_cp bench: leakage, preset gate, power-down and buffer response
.param m=10

* supplies: the block alone on vdd
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vaux vaux 0 {vdd}

* clocks parked low, pump code from m, cal and pd low
vrefs refs 0 0
vfbs fbs 0 0
xbref refs 0 0 vdig vdig ref sky130_fd_sc_hd__clkbuf_4
xbfb fbs 0 0 vdig vdig fb sky130_fd_sc_hd__clkbuf_4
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

* output held by a source that reads the leakage and drives the buffer's AC test
vout cpout 0 dc 0.85 ac 1
xdut vdd 0 ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp
cvbuf vbuf 0 20f

.control
set num_threads=1
dc vout 0.40 1.30 0.45
let vsupply = v(vdd)[0]
set supply = "$&vsupply"
let leak = i(vout)
let leak_na_040 = 1e9 * leak[0]
let leak_na_085 = 1e9 * leak[1]
let leak_na_130 = 1e9 * leak[2]
let vbuf_error_mv_040 = 1000 * (v(vbuf)[0] - 0.40)
let vbuf_error_mv_085 = 1000 * (v(vbuf)[1] - 0.85)
let vbuf_error_mv_130 = 1000 * (v(vbuf)[2] - 1.30)
print leak_na_040 leak_na_085 leak_na_130
print vbuf_error_mv_040 vbuf_error_mv_085 vbuf_error_mv_130

* buffer as a follower: peaking and bandwidth from cpout to vbuf
foreach level 0.40 0.85 1.30
  alter vout dc = $level
  ac dec 20 100k 10g
  let gain = db(v(vbuf))
  meas ac peaking_db max gain
  meas ac bandwidth_hz when gain=-3
  echo "vc = $level"
end

* preset gate resistance with cal high
alter vcals dc = $supply
alter vout dc = 0.85
dc vout 0.40 1.30 0.90
let cal_kohm_040 = (v(vmid)[0] - 0.40) / i(vout)[0] / 1000
let cal_kohm_130 = (v(vmid)[1] - 1.30) / i(vout)[1] / 1000
print cal_kohm_040 cal_kohm_130

* power-down: the pump and buffer draw only leakage
alter vcals dc = 0
alter vpds dc = $supply
op
let pd_supply_na = -1e9 * i(vdd)
print pd_supply_na
.endc
.end
