* inv_8 input charge through a series resistor: pin capacitance by a second method
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param vdd=1.8
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vstep src 0 pwl(0 0 20p 0 21p {vdd} 4n {vdd} 4.001n 0)
rin src a 10k
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_8
cl y 0 0.5f
.control
set num_threads=1
tran 1p 8n
meas tran qrise integ i(vstep) from=0 to=4n
meas tran qfall integ i(vstep) from=4n to=8n
echo RESULT $&qrise $&qfall
.endc
.end
