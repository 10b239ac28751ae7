* fa_1 A to SUM, positive unate with B = CIN = 0, into one lumped load: the transistor run that the
* driver model with the loaded gate-net recordings is held to (tests/test_loaded_recording.py)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "fa_1.spice"
.temp 25

.param vdd=1.8 slew=0.0654688n cload=4f
* full-swing ramp whose 20-80 time is the table slew; A rises at 100 ps and falls at 1.6 ns
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 1.6n {vdd} {1.6n+ramp} 0)
vb b 0 0
vcin cin 0 0
* the kit's port order: A B CIN VGND VNB VPB VPWR COUT SUM
xfa a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1
cload sum 0 {cload}

.tran 0.2p 3.2n 0 0.2p

.meas tran rise_delay trig v(a) val={0.5*vdd} rise=1 targ v(sum) val={0.5*vdd} rise=1
.meas tran rise_slew trig v(sum) val={0.2*vdd} rise=1 targ v(sum) val={0.8*vdd} rise=1
.meas tran fall_delay trig v(a) val={0.5*vdd} fall=1 targ v(sum) val={0.5*vdd} fall=1
.meas tran fall_slew trig v(sum) val={0.8*vdd} fall=1 targ v(sum) val={0.2*vdd} fall=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
