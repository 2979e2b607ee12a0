lubfilter bench: start-up with VCM late and an X-to-Y offset
* ----------------------------------------------------------------------------
* late.sp  VDD and IBIAS ramp first, VCM 5 ms later; offset {ofs} at XF
* ----------------------------------------------------------------------------
* The offset source stands for a mismatch of the conveyor (V(X) - V(P) = -ofs);
* it is a test condition, not part of the IP. A latch at a rail would leave
* VOUT far from VLP after VCM arrives.

.param ofs = 0

* supplies and bias, VCM late
Vvdd    vdd 0 pwl(0 0 100u {vdd})
Vibs    ibsup 0 pwl(0 0 100u {vdd})
.param ibias=5n
Ibias   ibsup ibias pwl(0 0 100u {ibias})
Vrange  range 0 pwl(0 0 100u {rng*vdd})
Vcm     vcm 0 pwl(0 0 5m 0 5.1m {vdd/2})

* low-pass connection at rest
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device, with the offset between X and XF
.include ../cells/lub_ccii.spice
xbias   vdd 0 ibias range nbias pbias nbiasq pbiasq slow lub_bias
xccii   vdd 0 p x xf p nbias pbias nbiasq pbiasq slow lub_ccii
xrc     p x vout vlp vbp vhp slow 0 lub_rc
Cload   vout 0 100f
Vofs    xf x dc {ofs}

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(vlp) v(p) v(x) i(vvdd)
tran 5u 25m 0 20u uic
let vp = v(p)
let vx = v(x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
write late.raw v(vout) v(vlp) vdd vrange vp vx vn idd
.endc
.end
