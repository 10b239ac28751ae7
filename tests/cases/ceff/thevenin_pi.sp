* Thevenin source behind Rd driving a pi (C1, R, C2): a falling saturated ramp from vdd
.include "params.sp"
.param vdd=1.8
vs src 0 pwl(0 {vdd} {t0} {vdd} {t0+dt} 0)
rd src near {rd}
c1 near 0 {c1}
rw near far {rw}
c2 far 0 {c2}
.tran {step} {stop} 0 {step}
.meas tran near_delay when v(near)={0.5*vdd} fall=1
.meas tran near_slew trig v(near) val={0.8*vdd} fall=1 targ v(near) val={0.2*vdd} fall=1
.meas tran far_delay when v(far)={0.5*vdd} fall=1
.meas tran far_slew trig v(far) val={0.8*vdd} fall=1 targ v(far) val={0.2*vdd} fall=1
* one thread per ngspice run: ngspice's OpenMP default is two
.control
set num_threads=1
.endc
.end
