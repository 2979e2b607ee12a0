lubfilter bench: idle supply current
* ----------------------------------------------------------------------------
* idd.sp  supply current after power-up, inputs at rest
* ----------------------------------------------------------------------------

* supplies and bias: the bias block on its own source from the same ramp, so that the
* core's current and the bias block's are read apart
Vvdd    vdd 0 pwl(0 0 100u {vdd})
Vvddb   vddb 0 pwl(0 0 100u {vdd})
Vibs    ibsup 0 pwl(0 0 100u {vdd})
.param ibias=5n
Ibias   ibsup ibias pwl(0 0 100u {ibias})
Vrange  range 0 pwl(0 0 100u {rng*vdd})
Vcm     vcm 0 pwl(0 0 100u {vdd/2})

* inputs at rest: VLP on VCM through 1 kOhm
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device, placed block by block as lubfilter wires it
.include ../cells/lub_ccii.spice
xbias   vddb 0 ibias range nbias pbias nbiasq pbiasq slow lub_bias
xccii   vdd 0 p x x p nbias pbias nbiasq pbiasq slow lub_ccii
xrc     p x vout vlp vbp vhp slow 0 lub_rc
Cload   vout 0 100f

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(p) v(x) i(vvdd) i(vvddb)
tran 2u 20m 0 20u uic
let vp = v(p)
let vx = v(x)
let vn = v(vout)
let ibias = -i(vvddb)
let idd = -i(vvdd) + ibias
let vrange = v(range)
write idd.raw ibias vdd vrange vp vx vn idd
.endc
.end
