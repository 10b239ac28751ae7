* ebufn_4 TE_B to Z disable at index_1 0.0531329 ns and index_2 0.054444 pF, 0-to-Z and 1-to-Z, on the extracted netlist
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ebufn_4.spice"
.temp 25

* the index is total net capacitance, so the capacitor is the index less Z's own capacitance;
* zcap is the written Liberty's figure, which the test sets from the committed file
.param vdd=1.8 slew=0.0531329n index=54.444f zcap=8.74f
.param ramp={slew/0.6} move={0.1*vdd}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 pwl(0 0 200p 0 {200p+ramp} {vdd})
vlow alow 0 0
vhigh ahigh 0 {vdd}

* 0 to Z: driven low, pulled up
xrise alow te_b vgnd vnb vpb vpwr zrise sky130_fd_sc_hd__ebufn_4
crise zrise 0 {index-zcap}
rrise zrise vpwr 10k

* 1 to Z: driven high, pulled down
xfall ahigh te_b vgnd vnb vpb vpwr zfall sky130_fd_sc_hd__ebufn_4
cfall zfall 0 {index-zcap}
rfall zfall 0 10k

* Level held from just before TE_B moves. With the pull resistor fighting the driver, Z sits
* well off the rail (near 0.13 V and 1.42 V), and .meas cannot take a level from another .meas.
vsample sample 0 pwl(0 {vdd} 190p {vdd} 195p 0)
.model hold sw vt={0.5*vdd} vh=0 ron=1 roff=1e15
erise_copy rise_copy 0 zrise 0 1
srise rise_copy rise_held sample 0 hold
crise_held rise_held 0 1p
brise_moved rise_moved 0 v=v(zrise)-v(rise_held)
efall_copy fall_copy 0 zfall 0 1
sfall fall_copy fall_held sample 0 hold
cfall_held fall_held 0 1p
bfall_moved fall_moved 0 v=v(fall_held)-v(zfall)

.tran 0.2p 1.5n 0 0.2p

.meas tran rise_start find v(zrise) at=200p
.meas tran fall_start find v(zfall) at=200p
.meas tran rise_delay trig v(te_b) val={0.5*vdd} rise=1 targ v(rise_moved) val={move} rise=1
.meas tran fall_delay trig v(te_b) val={0.5*vdd} rise=1 targ v(fall_moved) val={move} rise=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
