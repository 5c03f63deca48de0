pfd_cp bench: steering switch turn-on and UP and DN widths at zero skew
.param m=10 level=0
.param vc={level == 0 ? 0.40 : level == 1 ? 0.85 / 1.8 * vdd : 1.30}
.param tref=20n tedge=0.1n tstart=2n long=2n

* supplies: the block alone on vdd
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* 50 MHz reference; fb matched in cycles 0 and 1, late by long in cycle 2 and early by long in cycle 3
.param t2={tstart+2*tref+long} t3={tstart+3*tref-long}
vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fbs 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+tref/2} {vdd} {tstart+tref/2+tedge} 0
+ {tstart+tref} 0 {tstart+tref+tedge} {vdd} {tstart+1.5*tref} {vdd} {tstart+1.5*tref+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tref/2} {vdd} {t2+tref/2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tref/2} {vdd} {t3+tref/2+tedge} 0)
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

* bias block and pump into the filter and the VCO's input stage
xbias vdd 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias
xdut vdd 0 ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf pfd_cp
vsense cpout lf 0
xlf lf vctrl 0 loop_filter
xvctl vdd 0 vctrl pd iptat ictat pbias nbias vco_control

* window comparators on vbuf, strobed by their own copy of ref
xbrefw refs 0 0 vdig vdig refw sky130_fd_sc_hd__clkbuf_4
xwin vdd 0 refw vbuf vwin_hi vwin_lo above below window_comparator
.ic v(lf)={vc} v(vctrl)={vc} v(xlf.zero)={vc} v(xlf.r2mid)={vc} v(xlf.r3a)={vc} v(xlf.r3b)={vc}

.control
set num_threads=1
option trtol=1

foreach level 0 1 2
  alterparam level = $level
  reset

  * reset drops the save list, so it is given again on every pass
  save v(vdd) v(xdut.upb) v(xdut.dn) v(xdut.rstb_aoi) v(xdut.rstb) i(vsense)
  save @m.xdut.xswp_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xswn_out.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 2p 66n 0 5p
  let half = v(vdd)[0] / 2
  let iup = abs(@m.xdut.xswp_out.msky130_fd_pr__pfet_01v8_lvt[id])
  let idn = abs(@m.xdut.xswn_out.msky130_fd_pr__nfet_01v8_lvt[id])

  * gate pulse widths at mid-swing, zero skew
  meas tran up_width trig v(xdut.upb) val=$&half fall=1 td=21n targ v(xdut.upb) val=$&half rise=1 td=21n
  meas tran dn_width trig v(xdut.dn) val=$&half rise=1 td=21n targ v(xdut.dn) val=$&half fall=1 td=21n

  * reset delay alone, zero skew
  meas tran reset_delay trig v(xdut.rstb_aoi) val=$&half fall=1 td=21n targ v(xdut.rstb) val=$&half fall=1 td=21n

  * final currents 1.7 ns into the long pulses
  meas tran iup_final find iup at=43.8n
  meas tran idn_final find idn at=61.8n
  let up_target = 0.9 * iup_final
  let dn_target = 0.9 * idn_final

  * gate mid-swing to 90% of the final current
  meas tran up_on trig v(xdut.upb) val=$&half fall=1 td=41n targ iup val=$&up_target rise=1 td=41n
  meas tran dn_on trig v(xdut.dn) val=$&half rise=1 td=59n targ idn val=$&dn_target rise=1 td=59n

  let up_width_ps = 1e12 * up_width
  let dn_width_ps = 1e12 * dn_width
  let reset_delay_ps = 1e12 * reset_delay
  let up_on_ps = 1e12 * up_on
  let dn_on_ps = 1e12 * dn_on
  let iup_ua = 1e6 * iup_final
  let idn_ua = 1e6 * idn_final
  echo "level = $level"
  print up_width_ps dn_width_ps reset_delay_ps up_on_ps dn_on_ps iup_ua idn_ua
  wrdata turn_on_$level v(xdut.upb) v(xdut.dn) iup idn i(vsense)
end
.endc
.end
