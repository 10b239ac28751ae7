* inv_8 between grid points: 1.13553 ns input slew (20-80), 22.7538 fF load, output falling
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "inv_8.spice"
.temp 25

.param vdd=1.8 slew=1.13553n
* full-swing ramp whose 20-80 time is the table slew
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd})
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
cload y 0 22.7538f

.tran 0.5p 2.5n 0 0.5p

.meas tran fall_delay trig v(a) val={0.5*vdd} rise=1 targ v(y) val={0.5*vdd} fall=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
