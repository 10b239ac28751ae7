* ebufn_4 A to Z at index_1 0.0531329 ns and index_2 0.0451959 pF, Z rise then fall
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ebufn_4.spice"
.temp 25

* zcap is the written Liberty's Z capacitance, which the test sets from the committed file
.param vdd=1.8 slew=0.0531329n index=45.1959f zcap=5.58f
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0)

* total net capacitance at the index, as the written tables count it
xnet a te_b vgnd vnb vpb vpwr znet sky130_fd_sc_hd__ebufn_4
cnet znet 0 {index-zcap}

* the whole index on the pin, as a tool that loads with the index alone
xwhole a te_b vgnd vnb vpb vpwr zwhole sky130_fd_sc_hd__ebufn_4
cwhole zwhole 0 {index}

.tran 0.5p 3n 0 0.5p

.meas tran rise_delay trig v(a) val={0.5*vdd} rise=1 targ v(znet) val={0.5*vdd} rise=1
.meas tran fall_delay trig v(a) val={0.5*vdd} fall=1 targ v(znet) val={0.5*vdd} fall=1
.meas tran whole_rise_delay trig v(a) val={0.5*vdd} rise=1 targ v(zwhole) val={0.5*vdd} rise=1
.meas tran whole_fall_delay trig v(a) val={0.5*vdd} fall=1 targ v(zwhole) val={0.5*vdd} fall=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
