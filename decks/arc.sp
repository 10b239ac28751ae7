* vane-load arc deck: @CELL@ driven from @PIN@
.lib "@MODELS@" @CORNER@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@
.param vdd=@VDD@ cload=1f
@PARAMS@
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 {cload}
@EXTRA@
.control
set num_threads=1
@POINTS@
.endc
.end
