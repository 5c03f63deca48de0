* Spikel settling-run stand-ins

* The loop bench writes the fitted values ahead of these blocks: the function tuning_hz(v),
* the oscillator's frequency against vctrl at the preset band, and the parameters frame_hz,
* buffer_delay, prescaler_delay, counter_delay and fb_edge.

* The nets ring, tap, half and clk_out carry the oscillator's phase as a voltage, in cycles
* ahead of a clock at frame_hz, and not a clock. No gigahertz edge then sets the time step,
* and fb is the only clock that these blocks make.

* Phase integrator at the preset band. The band and band_fast pins are not read, so the
* deck must tie the band that tuning_hz was fitted at.
.subckt vco vdd vss vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 band_fast pd iptat ictat islew out

* load the bias pins like their diodes
riptat iptat vss 75k
rictat ictat vss 75k
rislew islew vss 450k

* integrate the offset from frame_hz
* The current is held at zero in the operating point, where the capacitor would otherwise
* settle at the offset times its 1 Gohm leak.
bphase 0 phase i = 1n*(time > 0)*((v(pd,vss) < 0.5*v(vdd,vss)) ? tuning_hz(v(vctrl,vss)) - frame_hz : -frame_hz)
cphase phase 0 1n
rphase phase 0 1G
bout out vss v = v(phase)
.ends vco

* Output chain: its delay to tap, as a phase.
.subckt out_buffer vdd vss in tap out
btap tap vss v = v(in,vss) - frame_hz*buffer_delay
bout out vss v = v(in,vss) - frame_hz*buffer_delay
.ends out_buffer

* Divide by two: half-rate cycles ahead of a clock at frame_hz/2. pd is not read.
.subckt prescaler vdd vss clk pd out
bout out vss v = (v(clk,vss) - frame_hz*prescaler_delay)/2
.ends prescaler

* Divide by M, with fb rising each time the count of half-rate cycles passes a multiple of M.
* fb_edge is its 20 to 80% time. pd is not read.
.subckt counter vdd vss clk m0 m1 m2 m3 pd fb
.func set(x) {(x > 0.5*v(vdd,vss))}

* read the modulus
bmodulus modulus 0 v = set(v(m0,vss)) + 2*set(v(m1,vss)) + 4*set(v(m2,vss)) + 8*set(v(m3,vss))

* shape fb from the count of fb cycles
* The count reaches hundreds within a run, so it is not given a node of its own, where the
* solver's relative tolerance would allow a tenth of a cycle of error. The tanh argument
* spans 1.386 from 20 to 80% of the swing.
bfb fb_drive vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*(0.5*frame_hz*(time - counter_delay) + v(clk,vss))
+ /max(v(modulus), 1))/(2*pi*0.5*frame_hz/max(v(modulus), 1)*fb_edge/1.386)))
rfb fb_drive fb 100
.ends counter
