* Window comparator bench
.param vhi={0.667*vdd} vlo={0.278*vdd} vmidp={0.47*vdd}
.param over=5m
.option method=trap

* supplies, the block on its own source for power
Vsup_dut vdd_dut 0 {vdd}
Vsup_drv vdd_drv 0 {vdd}

* 50 MHz reference through a kit buffer, rising at 5 ns, falling at 15 ns
Vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xrefbuf ref_src 0 0 vdd_drv vdd_drv ref sky130_fd_sc_hd__buf_2

* vbuf levels through 5 kohm, each stepping 3 ns after a rising edge
* Large steps are held 30 cycles and small ones 10, so that the input filters
* (70 ns at ss 125 C) settle to well under 1 mV before the last strobe of each level.
* level:        0    1    2    3    4    5    6    7
* vbuf:         hi+  hi-  hi+  lo-  lo+  lo-  mid  hi+
* first cycle:  0    10   20   30   60   70   80   110
Vvbuf vbuf_src 0 pwl(0 {vhi+over} 208n {vhi+over} 208.1n {vhi-over}
+ 408n {vhi-over} 408.1n {vhi+over} 608n {vhi+over} 608.1n {vlo-over}
+ 1208n {vlo-over} 1208.1n {vlo+over} 1408n {vlo+over} 1408.1n {vlo-over}
+ 1608n {vlo-over} 1608.1n {vmidp} 2208n {vmidp} 2208.1n {vhi+over})
Rvbuf vbuf_src vbuf 5k

* ladder taps, 20 kohm and 1 pF of MIM each
Vhi hi_src 0 {vhi}
Rhi hi_src vwin_hi 20k
Xchi vwin_hi 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Vlo lo_src 0 {vlo}
Rlo lo_src vwin_lo 20k
Xclo vwin_lo 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

Xdut vdd_dut 0 ref vbuf vwin_hi vwin_lo above below window_comparator

* next stage, a flip-flop D input on each output
Xffa ref above 0 0 vdd_drv vdd_drv qa sky130_fd_sc_hd__dfxtp_1
Xffb ref below 0 0 vdd_drv vdd_drv qb sky130_fd_sc_hd__dfxtp_1

.tran 20p 2806n
.control
set num_threads=1
run

let supply = v(vdd_dut)[0]
let half = supply/2
compose first values 0 10 20 30 60 70 80 110 140
compose expect_above values 1 0 1 0 0 0 0 1
compose expect_below values 0 0 0 1 0 1 0 0
let kick_vbuf = v(vbuf) - v(vbuf_src)
let kick_hi = v(vwin_hi) - v(hi_src)
let kick_lo = v(vwin_lo) - v(lo_src)
let error_hi = v(xdut.hi_inp) - v(xdut.hi_inn) - v(vbuf_src) + v(hi_src)
let error_lo = v(xdut.lo_inp) - v(xdut.lo_inn) - v(vbuf_src) + v(lo_src)

let wrong = 0
let glitches = 0
let decision = 0
let kick_vbuf_max = 0
let kick_hi_max = 0
let kick_lo_max = 0
let error_hi_max = 0
let error_lo_max = 0
let level = 0
while level lt 8
  let last = first[level + 1] - 1
  let strobe = 15e-9 + 20e-9*last
  let sample = strobe + 9e-9
  let before = strobe - 1e-9
  let after = strobe + 0.05e-9

  * check both outputs 1 ns before the next rising edge
  meas tran out_a find v(above) at=$&sample > /dev/null
  meas tran out_b find v(below) at=$&sample > /dev/null
  let bit_a = out_a gt half
  let bit_b = out_b gt half
  let wrong = wrong + (bit_a ne expect_above[level]) + (bit_b ne expect_below[level])
  echo above_$&level = $&bit_a
  echo below_$&level = $&bit_b

  * look for a pulse against the expected value through the whole cycle
  let cycle_start = strobe - 10e-9
  let cycle_end = strobe + 10e-9
  meas tran peak_a max v(above) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran dip_a min v(above) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran peak_b max v(below) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran dip_b min v(below) from=$&cycle_start to=$&cycle_end > /dev/null
  if expect_above[level] = 1
    let glitches = glitches + (dip_a lt half)
  else
    let glitches = glitches + (peak_a gt half)
  end
  if expect_below[level] = 1
    let glitches = glitches + (dip_b lt half)
  else
    let glitches = glitches + (peak_b gt half)
  end

  * time the StrongARM whose threshold is near, from ref falling to its output at half supply
  let delay = -1
  if level lt 3 | level = 7
    if expect_above[level] = 1
      meas tran delay trig v(ref) val=$&half td=$&before fall=1 targ v(xdut.hi_sa) val=$&half td=$&before fall=1 > /dev/null
    else
      meas tran delay trig v(ref) val=$&half td=$&before fall=1 targ v(xdut.hi_sb) val=$&half td=$&before fall=1 > /dev/null
    end
  end
  if level gt 2 & level lt 6
    if expect_below[level] = 1
      meas tran delay trig v(ref) val=$&half td=$&before fall=1 targ v(xdut.lo_sa) val=$&half td=$&before rise=1 > /dev/null
    else
      meas tran delay trig v(ref) val=$&half td=$&before fall=1 targ v(xdut.lo_sb) val=$&half td=$&before rise=1 > /dev/null
    end
  end
  if level ne 6
    let delay_ps = delay*1e12
    echo decision_ps_$&level = $&delay_ps
    if delay lt 0
      let decision = 1
    end
    if delay gt decision
      let decision = delay
    end
  end

  * input error at the strobe, the filtered difference less the applied one
  meas tran err_hi find error_hi at=$&after > /dev/null
  meas tran err_lo find error_lo at=$&after > /dev/null
  if level lt 3 | level = 7
    if abs(err_hi) gt error_hi_max
      let error_hi_max = abs(err_hi)
    end
  end
  if level gt 2 & level lt 6
    if abs(err_lo) gt error_lo_max
      let error_lo_max = abs(err_lo)
    end
  end

  * kickback over the last two cycles of the level
  let from = strobe - 30e-9
  let to = strobe + 10e-9
  meas tran top max kick_vbuf from=$&from to=$&to > /dev/null
  meas tran bottom min kick_vbuf from=$&from to=$&to > /dev/null
  if abs(top) gt kick_vbuf_max
    let kick_vbuf_max = abs(top)
  end
  if abs(bottom) gt kick_vbuf_max
    let kick_vbuf_max = abs(bottom)
  end
  meas tran top max kick_hi from=$&from to=$&to > /dev/null
  meas tran bottom min kick_hi from=$&from to=$&to > /dev/null
  if abs(top) gt kick_hi_max
    let kick_hi_max = abs(top)
  end
  if abs(bottom) gt kick_hi_max
    let kick_hi_max = abs(bottom)
  end
  meas tran top max kick_lo from=$&from to=$&to > /dev/null
  meas tran bottom min kick_lo from=$&from to=$&to > /dev/null
  if abs(top) gt kick_lo_max
    let kick_lo_max = abs(top)
  end
  if abs(bottom) gt kick_lo_max
    let kick_lo_max = abs(bottom)
  end
  let level = level + 1
end
echo decisions_wrong = $&wrong
echo output_glitches = $&glitches
let decision_ps = decision*1e12
echo decision_ps = $&decision_ps

* output delay at each change of above or below, from the ref edge before it
let output = 0
let level = 1
while level lt 8
  let start = 20e-9*first[level] + 8e-9
  if expect_above[level] ne expect_above[level - 1]
    let change = -1
    meas tran change when v(above)=$&half td=$&start cross=1 > /dev/null
    let edge = 15e-9 + 20e-9*floor((change - 15e-9)/20e-9) - 1e-9
    meas tran ref_fall when v(ref)=$&half td=$&edge fall=1 > /dev/null
    let delay = change - ref_fall
    if change lt 0
      let delay = 1
    end
    if delay gt output
      let output = delay
    end
  end
  if expect_below[level] ne expect_below[level - 1]
    let change = -1
    meas tran change when v(below)=$&half td=$&start cross=1 > /dev/null
    let edge = 15e-9 + 20e-9*floor((change - 15e-9)/20e-9) - 1e-9
    meas tran ref_fall when v(ref)=$&half td=$&edge fall=1 > /dev/null
    let delay = change - ref_fall
    if change lt 0
      let delay = 1
    end
    if delay gt output
      let output = delay
    end
  end
  let level = level + 1
end
let output_ps = output*1e12
echo output_ps = $&output_ps

let strobe_error_hi_mv = error_hi_max*1e3
let strobe_error_lo_mv = error_lo_max*1e3
echo strobe_error_hi_mv = $&strobe_error_hi_mv
echo strobe_error_lo_mv = $&strobe_error_lo_mv
let kick_vbuf_mv = kick_vbuf_max*1e3
let kick_hi_mv = kick_hi_max*1e3
let kick_lo_mv = kick_lo_max*1e3
let kickback_mv = kick_vbuf_mv
if kick_hi_mv gt kickback_mv
  let kickback_mv = kick_hi_mv
end
if kick_lo_mv gt kickback_mv
  let kickback_mv = kick_lo_mv
end
echo kick_vbuf_mv = $&kick_vbuf_mv
echo kick_hi_mv = $&kick_hi_mv
echo kick_lo_mv = $&kick_lo_mv
echo kickback_mv = $&kickback_mv

* power over the last 130 whole cycles
meas tran supply_current avg i(Vsup_dut) from=205n to=2805n > /dev/null
let power_uw = -supply_current*supply*1e6
echo power_uw = $&power_uw
.endc
.end
