* vane-load pi-load deck: @CELL@ driven from @PIN@ into C1, R, C2
.lib "@MODELS@" @CORNER@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@
.param vdd=@VDD@ c1=1f rw=1 c2=1f
@PARAMS@
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cnear @OUTPUT@ 0 {c1}
rwire @OUTPUT@ far {rw}
cfar far 0 {c2}
@EXTRA@
.control
set num_threads=1
@POINTS@
.endc
.end
