* ebufn_4 with A = 0 and TE_B falling: Z falls from 1.8 V, where it starts through an initial
* condition and a 1e12 ohm pull as in the arc decks, into one lumped load. The second simulation of
* the driver stage's loaded recording of the gate net a_214_47# (tests/test_loaded_recording.py)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ebufn_4.spice"
.temp 25

.param vdd=1.8 slew=0.229117n cload=10.4755f
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
vteb te_b 0 pwl(0 {vdd} 20p {vdd} {20p+ramp} 0)
* the kit's port order: A TE_B VGND VNB VPB VPWR Z
xeb a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4
cload z 0 {cload}
rpull z zpull 1e12
vpull zpull 0 {vdd}
.ic v(z)={vdd}

.tran 0.2p 1.2n 0 0.2p

.meas tran z_start find v(z) at=10p
.meas tran vd_mid trig v(te_b) val={0.5*vdd} fall=1 targ v(xeb.a_214_47#) val={0.5*vdd} rise=1
.meas tran z_delay trig v(te_b) val={0.5*vdd} fall=1 targ v(z) val={0.5*vdd} fall=1
.meas tran z_slew trig v(z) val={0.8*vdd} fall=1 targ v(z) val={0.2*vdd} fall=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
