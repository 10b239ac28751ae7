* inv_8 at one point: 0.1 ns input slew (20-80), 10 fF load, output fall then rise
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "inv_8.spice"
.temp 25

.param vdd=1.8 slew=0.1n
* full-swing ramp whose 20-80 time is the table slew
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 1n {vdd} {1n+ramp} 0)
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
cload y 0 10f

.tran 0.5p 1.6n 0 0.5p

* output falling on the rising input edge
.meas tran fall_delay trig v(a) val={0.5*vdd} rise=1 targ v(y) val={0.5*vdd} fall=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
* output rising on the falling input edge
.meas tran rise_delay trig v(a) val={0.5*vdd} fall=1 targ v(y) val={0.5*vdd} rise=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
