lubfilter bench: start-up from a 0 V supply
* ----------------------------------------------------------------------------
* startup.sp  VDD, VCM and IBIAS ramp together from 0 in 100 us
* ----------------------------------------------------------------------------

* supplies and bias
Vvdd    vdd 0 pwl(0 0 100u {vdd})
Vibs    ibsup 0 pwl(0 0 100u {vdd})
.param ibias=5n
Ibias   ibsup ibias pwl(0 0 100u {ibias})
Vrange  range 0 pwl(0 0 100u {rng*vdd})
Vcm     vcm 0 pwl(0 0 100u {vdd/2})

* inputs at rest: VLP on VCM through 1 kOhm
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device and load
.include ../cells/lub_ccii.spice
.include ../cells/lubfilter.spice
xdut    vdd 0 ibias range vlp vbp vhp vout lubfilter
Cload   vout 0 100f

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(xdut.p) v(xdut.x) i(vvdd)
tran 2u 20m 0 10u uic
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
write startup.raw vdd vrange vp vx vn idd
.endc
.end
