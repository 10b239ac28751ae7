* inv_8 into a pi of 15 fF, 400 ohm, 135 fF at 0.1 ns input slew (20-80): output fall then rise
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "inv_8.spice"
.temp 25

.param vdd=1.8 slew=0.1n
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
cnear y 0 15f
rwire y far 400
cfar far 0 135f

.tran 0.5p 3.8n 0 0.5p

* output falling on the rising input edge
.meas tran fall_near_delay trig v(a) val={0.5*vdd} rise=1 targ v(y) val={0.5*vdd} fall=1
.meas tran fall_near_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran fall_far_delay trig v(a) val={0.5*vdd} rise=1 targ v(far) val={0.5*vdd} fall=1
.meas tran fall_far_slew trig v(far) val={0.8*vdd} fall=1 targ v(far) val={0.2*vdd} fall=1
* output rising on the falling input edge
.meas tran rise_near_delay trig v(a) val={0.5*vdd} fall=1 targ v(y) val={0.5*vdd} rise=1
.meas tran rise_near_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran rise_far_delay trig v(a) val={0.5*vdd} fall=1 targ v(far) val={0.5*vdd} rise=1
.meas tran rise_far_slew trig v(far) val={0.2*vdd} rise=1 targ v(far) val={0.8*vdd} rise=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
