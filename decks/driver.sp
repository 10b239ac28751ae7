* vane-load driver-model deck: output stages of @CELL@
* i(vam*g) is the stage's current into its load: a dc sweep of Vd and Vo, and with the ac source on
* Vd its Miller current; i(vam*o) with the ac source on Vo gives the output capacitance
.lib "@MODELS@" @CORNER@
.include "@NETLIST@"
@COPIES@
.temp @TEMP@
.options @OPTIONS@
.param vdd=@VDD@
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vdg dg 0 dc 0 ac 1
vog og 0 dc 0
vdo do 0 dc 0
voo oo 0 dc 0 ac 1
@INSTANCES@
.control
set num_threads=1
@POINTS@
.endc
.end
