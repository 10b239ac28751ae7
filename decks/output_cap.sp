* vane-load output capacitance deck: @CELL@ pin @OUTPUT@ driven by a source with the cell's driver off
.lib "@MODELS@" @CORNER@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@
.param vdd=@VDD@
@PARAMS@
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
@SOURCES@
xdut @PORTS@ @CELL@
.control
set num_threads=1
@POINTS@
.endc
.end
