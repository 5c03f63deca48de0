pfd_cp bench: charge per reference cycle against skew
.param skew=0 vc=0.85 m=10
.param tref=20n tedge=0.1n tstart=2n

* supplies: the block alone on vdd for the power figure
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vaux vaux 0 {vdd}

* 50 MHz reference; fb later by skew, plus a per-cycle offset:
* cycle 0 settles, cycles 1 and 2 straddle zero, cycles 3 and 4 hold UP or DN alone
.param ds=30p big=1n
.param t0={tstart+skew-ds} t1={tstart+tref+skew-ds} t2={tstart+2*tref+skew+ds}
.param t3={tstart+3*tref+skew+big} t4={tstart+4*tref+skew-big}
vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fbs 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+tref/2} {vdd} {t0+tref/2+tedge} 0
+ {t1} 0 {t1+tedge} {vdd} {t1+tref/2} {vdd} {t1+tref/2+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tref/2} {vdd} {t2+tref/2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tref/2} {vdd} {t3+tref/2+tedge} 0
+ {t4} 0 {t4+tedge} {vdd} {t4+tref/2} {vdd} {t4+tref/2+tedge} 0)
xbref refs 0 0 vdig vdig ref sky130_fd_sc_hd__clkbuf_4
xbfb fbs 0 0 vdig vdig fb sky130_fd_sc_hd__clkbuf_4

* pump code from m, cal and pd low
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

* bias block; its PTAT, CTAT and slew currents feed the parked VCO
xbias vaux 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias

xdut vdd 0 ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp

* loop filter behind a current sense
vsense cpout lf 0
xlf lf vctrl 0 loop_filter
* the VCO, powered down, as the load on vctrl
vvcopds vcopds 0 {vdd}
xbvcopd vcopds 0 0 vdig vdig vcopd sky130_fd_sc_hd__buf_1
xbband cals 0 0 vdig vdig band0 sky130_fd_sc_hd__buf_1
xvco vaux 0 vctrl band0 band0 band0 band0 band0 band0 band0 band0 vcopd iptat ictat islew vco_out vco
* window comparators on vbuf, strobed by their own copy of ref: on the PFD's ref net
* their clock load alone delays ref by about 20 ps against fb
xbrefw refs 0 0 vdig vdig refw sky130_fd_sc_hd__clkbuf_4
xwin vaux 0 refw vbuf vwin_hi vwin_lo above below window_comparator
cabove above 0 2f
cbelow below 0 2f
.ic v(lf)=vc v(xlf.r2mid)=vc v(xlf.zero)=vc v(xlf.r3a)=vc v(xlf.r3b)=vc v(vctrl)=vc

.control
set num_threads=1
* a tight truncation-error limit and a 20 ps step cap hold the crossing to about 3 ps
option trtol=1
let ds = 30e-12
let big = 1e-9

* the centre run goes on through cycles 3 and 4 for the steered currents
foreach level 0.40 1.30 0.85
  alterparam vc = $level
  reset
  if $level = 0.85
    tran 5p 91n 0 20p
  else
    tran 5p 57n 0 20p
  end

  * charge per cycle; each window opens 5 ns before a ref edge, after the comparator
  * kick of the previous falling edge has settled
  meas tran q_minus integ i(vsense) from=17n to=37n
  meas tran q_plus integ i(vsense) from=37n to=57n
  meas tran reset_s trig v(xdut.dn) val=0.9 rise=3 targ v(xdut.dn) val=0.9 fall=3
  meas tran idd avg i(vdd) from=17n to=37n

  * crossing and power
  let offset_ps = 1e12 * (-ds + 2 * ds * q_minus / (q_minus - q_plus))
  let charge_fc_minus = 1e15 * q_minus
  let charge_fc_plus = 1e15 * q_plus
  let reset_ps = 1e12 * reset_s
  let power_uw = -1e6 * idd * v(vdd)[0]
  echo "vc = $level"
  print charge_fc_minus charge_fc_plus offset_ps reset_ps power_uw
end

* steered currents from the long single pulses of the centre run
meas tran q_up integ i(vsense) from=57n to=77n
meas tran q_dn integ i(vsense) from=77n to=91n
let up_ua = 1e6 * (q_up - q_plus) / (big - ds)
let dn_ua = 1e6 * (q_minus - q_dn) / (big - ds)
print up_ua dn_ua
.endc
.end
