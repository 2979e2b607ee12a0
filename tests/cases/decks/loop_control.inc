* ======================================================================
* loop_control.inc
* Probe runs V and I, closed-loop impedance at X
* ======================================================================
.control
set num_threads=1
op
let idd = -i(vsupply)
write loop_op.raw vdd vrange vp vx vn idd
* run V: a = 1, b = 0; vx replaces the stand-in's node vector here
ac dec 20 10 1e8
let vx = v(x)
let vxf = v(xf)
let ip = i(vprobe)
write loop_v.raw vx vxf ip
* run I: a = 0, b = 1
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1e8
let vx = v(x)
let vxf = v(xf)
let ip = i(vprobe)
write loop_i.raw vx vxf ip
* with the probe source at 0, run I is the closed loop driven by 1 A at x
write loop_z.raw vx
.endc
