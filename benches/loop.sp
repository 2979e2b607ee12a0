lubfilter bench: follower loop gain, broken at XF
* ----------------------------------------------------------------------------
* loop.sp  two-injection probe between X and XF, filter as load
* ----------------------------------------------------------------------------
* The blocks are placed one by one so that the probe can sit between X (the
* conveyor's output, which drives R2) and XF (M2's body), which lubfilter ties.
* The probe's two runs give the loop gain; a third run reads the X-port impedance.

* supplies and bias
Vvdd    vdd 0 {vdd}
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}
Vcm     vcm 0 {vdd/2}

* inputs at AC ground: low-pass connection
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device, opened at XF
.include ../cells/lub_ccii.spice
xbias   vdd 0 ibias range nbias pbias nbiasq pbiasq slow lub_bias
xccii   vdd 0 p x xf p nbias pbias nbiasq pbiasq slow lub_ccii
xrc     p x vout vlp vbp vhp slow 0 lub_rc
Cload   vout 0 100f

* Middlebrook probe: series voltage and shunt current injection
Vprobe  xf x dc 0 ac 1
Iprobe  0 x dc 0 ac 0

* X-port fixture: a second conveyor with its own supply and bias, Y and Z held at VCM,
* so that a current into its X reads the conveyor's own R_X + sL_X, without the
* filter's Z path, and nothing of it hangs on the device's bias lines
Vvddrx  vddrx 0 {vdd}
Vibsrx  ibsuprx 0 {vdd}
Ibiasrx ibsuprx ibiasrx {ibias}
xbiasrx vddrx 0 ibiasrx range nbiasrx pbiasrx nbiasqrx pbiasqrx slowrx lub_bias
xrx     vddrx 0 vcm xrx xrx vcm nbiasrx pbiasrx nbiasqrx pbiasqrx slowrx lub_ccii
Irx     0 xrx dc 0 ac 0

* the filter's nodes near mid-supply for the operating point: on the extracted core
* ngspice's Newton search can settle on a false point above VDD at ss 70 C (design notes)
.nodeset v(p)={vdd/2} v(x)={vdd/2} v(xf)={vdd/2} v(vout)={vdd/2} v(xrx)={vdd/2}

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(p) v(x) v(xf) v(xrx) i(vvdd) i(vprobe)
op
let vp = v(p)
let vx = v(x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
print vp vx vn idd
write loop_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/100
set fstart = $&fstart
let fstop = fnom*1000
set fstop = $&fstop
ac dec 50 $fstart $fstop
let vx = v(x)
let vxf = v(xf)
let ip = i(vprobe)
write loop_v.raw vx vxf ip
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 $fstart $fstop
let vx = v(x)
let vxf = v(xf)
let ip = i(vprobe)
write loop_i.raw vx vxf ip
* X-port impedance of the fixture: 1 A into its X
alter iprobe ac = 0
alter irx ac = 1
ac dec 50 $fstart $fstop
let vx = v(xrx)
write loop_z.raw vx
.endc
.end
