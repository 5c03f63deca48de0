* TSPC divide-by-two prescaler
.subckt prescaler vdd vss clk pd out

* stage 1, p-latch transparent while clk is low: s1 = not s3
* series pair at 2.0 each, about 1.0 um in effect, raises s1 well inside the 385 ps low phase
* at 1.3 GHz (p 129 uA/um at ss, tables/gmid_pfet_01v8_ss_125C.csv)
Xp1 s1p s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 s1 clk s1p vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* single pull-down, half-size keeps the s3 load small
Xn3 s1 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 2, precharged while clk is low, evaluates s2 = not s1 on the high phase
* precharge: 1.5 restores s2 within the 385 ps low phase at 1.3 GHz, ss
Xp4 s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* evaluate stack at 1.5 each: must discharge s2 before stage 1 pulls s1 low
Xn5 s2 s1 s2n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn6 s2n clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 3, n-latch transparent while clk is high: s3 = not s2, fed back to stage 1
* sized to drive stage 1 and the output inverter, about fanout 2 (tables/inverter_delay_ss_125C.csv)
Xp7 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn8 s3 clk s3n vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9 s3n s2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter, isolates the dynamic s3 node from the counter clock input
* n 1.0 / p 2.0 drives about 10 fF at fanout 2-4 (tables/inverter_delay_ss_125C.csv)
Xn10 out s3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp10 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold s3 low in power-down
* The stopped ring leaves clk low, where s2 is precharged high and nothing drives s3. Left to
* leakage, s3 settles between the rails and stage 1 and the output inverter conduct. Held low,
* it gives s1 and out high and every stage static, and no device fights the hold in that phase.
* minimum size, off in operation: about 0.3 fF of drain on s3, beside about 10 fF of gates,
* drains and wire there
Xn11 s3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* add wire loads
* wire estimate
cw_s1 s1 vss 0.5f
* wire estimate
cw_s2 s2 vss 0.5f
* wire estimate, feedback run to stage 1
cw_s3 s3 vss 1f
* wire estimate
cw_s1p s1p vss 0.5f
* wire estimate
cw_s2n s2n vss 0.5f
* wire estimate
cw_s3n s3n vss 0.5f
.ends prescaler
