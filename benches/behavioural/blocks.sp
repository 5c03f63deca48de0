* Spikel behavioural blocks

* References at their nominal values, with no process or temperature dependence. Every
* current is pushed from vdd into the consumer's diode and fades within 0.1 V of vdd, as
* a mirror output would.
.subckt bias vdd vss pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo
.func enabled() {0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))}
.func room(x) {tanh(max(x, 0)/0.1)}

* push the currents
bicp vdd icp i = 8u*enabled()*room(v(vdd,icp))
bibuf vdd ibuf i = 10u*enabled()*room(v(vdd,ibuf))
biptat vdd iptat i = 10u*enabled()*room(v(vdd,iptat))
bictat vdd ictat i = 10u*enabled()*room(v(vdd,ictat))
bislew vdd islew i = 1u*enabled()*room(v(vdd,islew))

* leak each pin so that an unloaded one still has an operating point
rleak_icp icp vss 1G
rleak_ibuf ibuf vss 1G
rleak_iptat iptat vss 1G
rleak_ictat ictat vss 1G
rleak_islew islew vss 1G

* divide vdd as the 36-unit ladder does
bmid mid_drive vss v = enabled()*17/36*v(vdd,vss)
rmid mid_drive vmid 1k
bhigh high_drive vss v = enabled()*24/36*v(vdd,vss)
rhigh high_drive vwin_hi 10k
chigh vwin_hi vss 1.5p
blow low_drive vss v = enabled()*10/36*v(vdd,vss)
rlow low_drive vwin_lo 10k
clow vwin_lo vss 1.5p
.ends bias

* Tri-state detector and pump. Each detector flip-flop is a master-slave pair of
* tracking nodes (state 0 or 1), cleared by the AND of both outputs after 100 ps. Both
* halves switch at vdd/2, which is safe because the master's input is a constant 1. With
* the halves at 0.4 and 0.6 vdd, the slow ref edge against the fast fb edge gave 7 ps of
* static offset. The unit current is read from the icp pin, so a real bias block sets the
* pump as it sets the transistor pump.
.subckt pfd_cp vdd vss ref fb cp0 cp1 cp2 cp3 cal pd icp ibuf vmid cpout vbuf
.func high(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.02))}
.func master(x) {0.5*(1 - tanh((x - 0.5*v(vdd,vss))/0.1))}
.func slave(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.1))}
.func room(x) {tanh(max(x, 0)/0.1)}

* load the reference pins like their diodes
ricp icp vss 100k
ribuf ibuf vss 65k

* count the enabled units
bunits units 0 v = (v(cp0,vss) > 0.5*v(vdd,vss)) + 2*(v(cp1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(cp2,vss) > 0.5*v(vdd,vss)) + 8*(v(cp3,vss) > 0.5*v(vdd,vss))

* clear 100 ps after both outputs are set, or while cal or pd is high
* The delay is an ideal line, not an RC. Behind an RC the clear starts to fall as soon as
* the outputs do, and both outputs settled half set.
bboth both 0 v = 0.5*(1 + tanh((v(up) + v(dn) - 1.5)/0.05))
tdelay both 0 lag 0 z0=1k td=100p
rlag lag 0 1k
bclear clear 0 v = max(0.5*(1 + tanh((v(lag) - 0.5)/0.05)), max(high(v(cal,vss)), high(v(pd,vss))))

* set up on ref and dn on fb
bup_master 0 up_master i = 1m*master(v(ref,vss))*(1 - v(up_master)) - 5m*v(clear)*v(up_master)
cup_master up_master 0 10f
rup_master up_master 0 10G
bup 0 up i = 1m*slave(v(ref,vss))*(v(up_master) - v(up)) - 5m*v(clear)*v(up)
cup up 0 10f
rup up 0 10G
bdn_master 0 dn_master i = 1m*master(v(fb,vss))*(1 - v(dn_master)) - 5m*v(clear)*v(dn_master)
cdn_master dn_master 0 10f
rdn_master dn_master 0 10G
bdn 0 dn i = 1m*slave(v(fb,vss))*(v(dn_master) - v(dn)) - 5m*v(clear)*v(dn)
cdn dn 0 10f
rdn dn 0 10G

* steer the pump into cpout
bpump 0 cpout i = v(units)*v(icp,vss)/100k*(0.5*(1 + tanh((v(up) - 0.5)/0.05))*room(v(vdd,cpout))
+ - 0.5*(1 + tanh((v(dn) - 0.5)/0.05))*room(v(cpout,vss)))

* connect cpout to vmid through 1 kohm while cal is high
bcal vmid cpout i = high(v(cal,vss))*v(vmid,cpout)/1k

* copy cpout onto vbuf
bbuffer buffer_drive vss v = v(cpout,vss)
rbuffer buffer_drive vbuf 1k
cbuffer vbuf vss 0.5p
.ends pfd_cp

* Third-order filter with the schematic's values, split at the same nodes so that one
* preset list serves both netlists.
.subckt loop_filter cpout vctrl vss
c1 cpout vss 1.6p
r2a cpout r2mid 4.89k
r2b r2mid zero 4.89k
c2 zero vss 32.4p
r3_1 cpout r3a 4.9k
r3_2 r3a r3b 4.9k
r3_3 r3b vctrl 4.9k
c3 vctrl vss 0.25p
.ends loop_filter

* Phase integrator. f = f0(band) (1 + 0.64/V (vctrl - 0.762 V)), with f0 = 1 GHz at band 6
* and 11.5% a band, which puts band 0 at 400 MHz at 0.40 V. The ring flattens toward
* 1.30 V and this model does not, so band 7 reaches about 1500 MHz there instead of 1400.
.subckt vco vdd vss vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast pd iptat ictat islew out
.func set(x) {(x > 0.5*v(vdd,vss))}

* load the bias pins like their diodes
riptat iptat vss 75k
rictat ictat vss 75k
rislew islew vss 450k

* follow the band code with a lag of 2 us, or 10 ns in fast mode
bcode code 0 v = set(v(bt0,vss)) + set(v(bt1,vss)) + set(v(bt2,vss)) + set(v(bt3,vss))
+ + set(v(bt4,vss)) + set(v(bt5,vss)) + set(v(bt6,vss))
bbank 0 bank i = 1n*(v(code) - v(bank))/(set(v(band_fast,vss)) ? 10n : 2u)
cbank bank 0 1n

* integrate the frequency in cycles
* The integrator holds the offset from 1 GHz only. A node holding the whole phase would
* reach thousands of cycles, and the solver's relative tolerance would then allow
* several cycles of error.
bfrequency frequency 0 v = (1 - set(v(pd,vss)))*max(1e9*1.115^(v(bank) - 6)
+ *(1 + 0.64*(min(max(v(vctrl,vss), 0), v(vdd,vss)) - 0.762)), 1e6)
bphase 0 phase i = 1n*(v(frequency) - 1e9)*(time > 0)
cphase phase 0 1n
rphase phase 0 1G

* shape a square wave with 30 ps edges
bout out vss v = v(vdd,vss)*0.5*(1 - tanh(cos(2*pi*(1e9*time + v(phase)))/0.1))
.ends vco

* Two non-inverting stages with RC edges of 20 ps on tap and 25 ps on out into 0.5 pF.
.subckt out_buffer vdd vss in tap out
btap tap_drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.2))
rtap tap_drive tap 1k
ctap tap vss 20f
bout out_drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.2))
rout out_drive out 50
.ends out_buffer

* Divide by two: a master-slave register that toggles on each rising clk edge. The master
* tracks while clk is below 0.4 vdd and the slave while it is above 0.6 vdd, so the two
* never track together. pd is not read.
.subckt prescaler vdd vss clk pd out
.func master(x) {0.5*(1 - tanh((x - 0.4*v(vdd,vss))/0.1))}
.func slave(x) {0.5*(1 + tanh((x - 0.6*v(vdd,vss))/0.1))}

* toggle the register
bmaster 0 state_master i = 1m*master(v(clk,vss))*((v(state) < 0.5 ? 1 : 0) - v(state_master))
cmaster state_master 0 10f
rmaster state_master 0 10G
bstate 0 state i = 1m*slave(v(clk,vss))*(v(state_master) - v(state))
cstate state 0 10f
rstate state 0 10G

* drive out from the state
bout out_drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(state) - 0.5)/0.2))
rout out_drive out 1k
cout out vss 20f
.ends prescaler

* Divide by M: the count 0 .. M-1 is held as a voltage in a master-slave register
* clocked as in the prescaler. fb is high for counts below M/2, so it rises once a cycle,
* on the wrap from M-1 to 0. pd is not read.
.subckt counter vdd vss clk m0 m1 m2 m3 pd fb
.func master(x) {0.5*(1 - tanh((x - 0.4*v(vdd,vss))/0.1))}
.func slave(x) {0.5*(1 + tanh((x - 0.6*v(vdd,vss))/0.1))}
.func set(x) {(x > 0.5*v(vdd,vss))}

* read the modulus
bmodulus modulus 0 v = set(v(m0,vss)) + 2*set(v(m1,vss)) + 4*set(v(m2,vss)) + 8*set(v(m3,vss))

* count, wrapping at M
bmaster 0 count_master i = 1m*master(v(clk,vss))
+ *((floor(v(count) + 0.5) < v(modulus) - 1 ? floor(v(count) + 0.5) + 1 : 0) - v(count_master))
cmaster count_master 0 10f
rmaster count_master 0 10G
bcount 0 count i = 1m*slave(v(clk,vss))*(v(count_master) - v(count))
ccount count 0 10f
rcount count 0 10G

* drive fb from the count
bfb fb_drive vss v = v(vdd,vss)*0.5*(1 - tanh((v(count) - 0.5*v(modulus) + 0.25)/0.5))
rfb fb_drive fb 1k
cfb fb vss 20f
.ends counter

* Both thresholds sampled on the falling edge of ref, as the strobed pair decides then.
* The master tracks while ref is high and the slave copies it while ref is low.
.subckt window_comparator vdd vss ref vbuf vwin_hi vwin_lo above below
.func master(x) {0.5*(1 + tanh((x - 0.6*v(vdd,vss))/0.1))}
.func slave(x) {0.5*(1 - tanh((x - 0.4*v(vdd,vss))/0.1))}

* compare while ref is high
bhigh_master 0 high_master i = 1m*master(v(ref,vss))*(0.5*(1 + tanh(v(vbuf,vwin_hi)/1m)) - v(high_master))
chigh_master high_master 0 10f
rhigh_master high_master 0 10G
blow_master 0 low_master i = 1m*master(v(ref,vss))*(0.5*(1 + tanh(v(vwin_lo,vbuf)/1m)) - v(low_master))
clow_master low_master 0 10f
rlow_master low_master 0 10G

* hold the decision while ref is low
bhigh 0 high i = 1m*slave(v(ref,vss))*(v(high_master) - v(high))
chigh high 0 10f
rhigh high 0 10G
blow 0 low i = 1m*slave(v(ref,vss))*(v(low_master) - v(low))
clow low 0 10f
rlow low 0 10G

* drive the outputs
babove above_drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(high) - 0.5)/0.05))
rabove above_drive above 1k
cabove above vss 20f
bbelow below_drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(low) - 0.5)/0.05))
rbelow below_drive below 1k
cbelow below vss 20f
.ends window_comparator
