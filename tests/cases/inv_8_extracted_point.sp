* inv_8 extracted at one point: 17.4 ps input slew (20-80), 1.168 fF load, output fall then rise
* The subcircuit below is Magic's C-only extraction of the kit's GDS, as tcl/extract_cell.tcl
* writes it (`make netlists KIND=extracted`), pasted in with its header in the kit's port order.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X7 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X8 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X10 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X11 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X12 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X13 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X14 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A VGND 0.1313f
C1 A VNB 0.50414f
C2 A VPB 0.25409f
C3 A VPWR 0.15267f
C4 A Y 0.82932f
C5 VGND VNB 0.50296f
C6 VGND VPB 0.00793f
C7 VGND VPWR 0.08543f
C8 VGND Y 0.57481f
C9 VNB VPB 0.87055f
C10 VNB VPWR 0.42874f
C11 VNB Y 0.12674f
C12 VPB VPWR 0.12025f
C13 VPB Y 0.03479f
C14 VPWR Y 0.78026f
.ends

.param vdd=1.8 slew=0.0174497n
* full-swing ramp whose 20-80 time is the table slew
.param ramp={slew/0.6}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 600p {vdd} {600p+ramp} 0)
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
cload y 0 1.16797f

.tran 0.1p 1n 0 0.1p

* output falling on the rising input edge
.meas tran fall_delay trig v(a) val={0.5*vdd} rise=1 targ v(y) val={0.5*vdd} fall=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
* output rising on the falling input edge
.meas tran rise_delay trig v(a) val={0.5*vdd} fall=1 targ v(y) val={0.5*vdd} rise=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
