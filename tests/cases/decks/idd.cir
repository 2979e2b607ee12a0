* ======================================================================
* idd.cir
* Supply and X-stage currents with a start-up step
* ======================================================================
.param vdd=0.6 rng=0 vos=0.5m kick=0 iq=1f
.include standin.inc
* idd: 200 nA until 10 ms, then a ramp from 60 to 70 nA over the settled window
iload vdd 0 pwl(0 200n 10m 200n 15m 60n 20m 70n)
* ixq: 20 nA, 50 nA before the settled window
vxq q 0 dc 0
ixq 0 q pwl(0 50n 14m 50n 15m 20n 20m 20n)
.control
set num_threads=1
op
let idd = -i(vsupply)
let ixq = i(vxq)
write idd.raw vdd vrange vp vx vn idd ixq
* the tran plot follows the op plot in the same file
set appendwrite
tran 100u 20m 0 100u
let idd = -i(vsupply)
let ixq = i(vxq)
write idd.raw vdd vrange vp vx vn idd ixq
.endc
.end
