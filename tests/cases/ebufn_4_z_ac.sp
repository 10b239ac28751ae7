* ebufn_4 Z small-signal capacitance with the driver off, A low then high, Z biased across the supply
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ebufn_4.spice"
.temp 25

.param vdd=1.8
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
vte_b te_b 0 {vdd}
vz z 0 dc 0 ac 1
xbuf a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4

* C = -Im(I)/(2 pi f), as i(vz) flows into the source. At 100 MHz every channel that is on
* still carries its internal node's charge; the mean over the swing drops 3% by 1 GHz and 24%
* by 10 GHz.
.control
set num_threads=1
foreach level 0 1.8
  alter va dc = $level
  foreach bias 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
    alter vz dc = $bias
    ac lin 1 100meg 100meg
    let cz = -imag(i(vz))/(2*pi*100e6)
    echo CAP $level $bias $&cz
    destroy all
  end
end
.endc
.end
