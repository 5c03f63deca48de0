* Divide-by-M feedback counter
.subckt counter vdd vss clk m0 m1 m2 m3 pd fb

* buffer the clock into five flip-flops (about 25 fF of clock gates)
* n 0.42 / p 0.84 keeps the prescaler load near the old clkbuf_2 input (about 2 fF)
Xckn1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* size 2 at fanout about 5, under 90 ps edges at ss (tables/inverter_delay_ss_125C.csv)
Xckn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xckp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* shift the state q1..q5 along five inverting flip-flops
* Every stage inverts, so the stored nodes alternate: s1 = not q1, s2 = q2, s3 = not q3,
* s4 = q4, s5 = not q5.
Xff1 vdd vss ck d1 pd s1 counter_tspc
Xff2 vdd vss ck s1 pd s2 counter_tspc
Xff3 vdd vss ck s2 pd s3 counter_tspc
Xff4 vdd vss ck s3 pd s4 counter_tspc
Xff5 vdd vss ck s4 pd s5 counter_tspc

* restore q3 and q5 for the feedback gate
* minimum inverter, two gate pairs of load (tables/inverter_delay_ss_125C.csv)
Xq3n q3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3p q3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* size 1, drives the gate and the size-2 fb inverter, fanout about 3
Xq5n q5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xq5p q5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* feedback gate: d1 = not (q3.(m2 + q5) + s1.(s2 + s4.m0 + q5.m1.m3))
* One term set per modulus gives a single cycle of length M that every other state
* joins within five clocks, so no reset or start-up logic is needed.
* pull-down: n 0.65, four in series at most, settles well inside the 1.5 ns cycle at ss
Xfa1 d1 q3 xa vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfa2 xa m2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfa3 xa q5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb1 d1 s1 xb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb2 xb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb3 xb s4 xb4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb4 xb4 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb5 xb q5 xb5 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb6 xb5 m1 xb6 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfb7 xb6 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pull-up: p 1.0, five in series at most, rises d1 in about 0.3 ns at ss
* (p 129 uA/um at ss, tables/gmid_pfet_01v8_ss_125C.csv)
Xpb1 ya s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb2 yb1 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb3 yb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb4 yb1 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb5 yb2 s4 yb1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb6 yb2 m0 yb1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb7 ya s2 yb2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa1 d1 q3 ya vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa2 ya1 m2 ya vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa3 d1 q5 ya1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive fb from q5: one rising edge per cycle, two gate delays after the flip-flop
* size 2 into the PFD clock pin, a logic input and 10 fF of route, fanout about 3
* (tables/inverter_delay_ss_125C.csv)
Xfbn fb q5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xfbp fb q5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* add wire loads
* wire estimate
cw_ckb ckb vss 0.5f
* wire estimate, clock spine over five flip-flops
cw_ck ck vss 3f
* wire estimate, beside the clock spine
cw_pd pd vss 1.5f
* wire estimate
cw_d1 d1 vss 1f
* wire estimate
cw_s1 s1 vss 1.5f
* wire estimate
cw_s2 s2 vss 1.5f
* wire estimate
cw_s3 s3 vss 1f
* wire estimate
cw_s4 s4 vss 1.5f
* wire estimate
cw_s5 s5 vss 0.5f
* wire estimate
cw_q3 q3 vss 1f
* wire estimate, to the gate and the fb inverter
cw_q5 q5 vss 1.5f
* wire estimate
cw_xa xa vss 0.5f
* wire estimate
cw_xb xb vss 0.5f
* wire estimate
cw_ya ya vss 0.5f
* wire estimate
cw_yb1 yb1 vss 0.5f
* wire estimate
cw_yb2 yb2 vss 0.5f
* wire estimate
cw_ya1 ya1 vss 0.5f
* wire estimate
cw_xb4 xb4 vss 0.5f
* wire estimate
cw_xb5 xb5 vss 0.5f
* wire estimate
cw_xb6 xb6 vss 0.5f
.ends counter

* TSPC flip-flop, q = not d after the rising edge of ck
.subckt counter_tspc vdd vss ck d pd q

* p-latch, transparent while ck is low: x1 = not d
* series pair at 1.0, about 0.5 um in effect, raises x1 well inside the 0.77 ns low phase at ss
* (p 129 uA/um, tables/gmid_pfet_01v8_ss_125C.csv)
Xp1 x1p d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 x1 ck x1p vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width keeps the d load small, it has the whole cycle to pull down
Xn3 x1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge while ck is low, evaluate x2 = not x1 on the high phase
* precharge 0.84: restores x2 in the low phase, light clock load
Xp4 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Evaluate stack at 1.3 each: x2 must fall before the next stage's input moves, and
* fast, because q dips while x2 is still high whenever q stays high.
Xn5 x2 x1 x2n vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xn6 x2n ck vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* n-latch, transparent while ck is high: q = not x2
* p 1.0 drives the next flip-flop and one gate pair, about 5 fF (tables/inverter_delay_ss_125C.csv)
Xp7 q x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Minimum pull-down, to hold the dip on a high q to 0.3 V at ss and 0.5 V at ff. With
* 0.84 the dip reached 0.7 V at ss. A falling q still crosses mid-rail 0.14 ns after ck.
Xn8 q ck qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn9 qn x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold x1 and x2 low in power-down
* The prescaler holds the counter clock high in power-down, so ck is high, x1 floats while d is
* low and x2 floats once x1 is low. Held low, both leave q high and every stage static. Their
* pull-ups (Xp2, Xp4) are off while ck is high, so neither hold draws current.
* minimum size, off in operation: about 0.3 fF of drain on each node, a tenth of its load
Xn10 x1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn11 x2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* add wire loads
* wire estimate
cw_x1 x1 vss 0.5f
* wire estimate
cw_x2 x2 vss 0.5f
* wire estimate
cw_x1p x1p vss 0.5f
* wire estimate
cw_x2n x2n vss 0.5f
* wire estimate
cw_qn qn vss 0.5f
.ends counter_tspc
