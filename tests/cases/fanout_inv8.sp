* inv_8 into the fanout net with five buf_1 receivers: input falling at 0.0187073 ns (20-80), output rise
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "inv_8.spice"
.include "buf_1.spice"
.include "fanout_net.sp"
.temp 25

.param vdd=1.8 slew=0.0187073n
* full-swing ramp whose 20-80 time is the table slew
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 {vdd} 100p {vdd} {100p+ramp} 0)
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
xnet y n1 n2 n3 n4 n5 fanout_net
xb1 n1 vgnd vnb vpb vpwr o1 sky130_fd_sc_hd__buf_1
xb2 n2 vgnd vnb vpb vpwr o2 sky130_fd_sc_hd__buf_1
xb3 n3 vgnd vnb vpb vpwr o3 sky130_fd_sc_hd__buf_1
xb4 n4 vgnd vnb vpb vpwr o4 sky130_fd_sc_hd__buf_1
xb5 n5 vgnd vnb vpb vpwr o5 sky130_fd_sc_hd__buf_1

.tran 0.25p 1n 0 0.25p

.meas tran near_delay trig v(a) val={0.5*vdd} fall=1 targ v(y) val={0.5*vdd} rise=1
.meas tran near_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
* r3, the farthest receiver, and r5, the nearest
.meas tran r3_delay trig v(a) val={0.5*vdd} fall=1 targ v(n3) val={0.5*vdd} rise=1
.meas tran r3_slew trig v(n3) val={0.2*vdd} rise=1 targ v(n3) val={0.8*vdd} rise=1
.meas tran r5_delay trig v(a) val={0.5*vdd} fall=1 targ v(n5) val={0.5*vdd} rise=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
