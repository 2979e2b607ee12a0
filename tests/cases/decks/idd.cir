* ======================================================================
* idd.cir
* Supply and bias-block currents with a start-up step
* ======================================================================
.param vdd=0.6 rng=0 vos=0.5m kick=0 iq=1f
.include standin.inc
* idd: 200 nA until 10 ms, then a ramp from 60 to 70 nA over the settled window
iload vdd 0 pwl(0 200n 10m 200n 15m 60n 20m 70n)
* ibias: 20 nA, 50 nA before the settled window
vbias q 0 dc 0
ibias 0 q pwl(0 50n 14m 50n 15m 20n 20m 20n)
.control
set num_threads=1
op
let idd = -i(vsupply)
let ibias = i(vbias)
write idd.raw vdd vrange vp vx vn idd ibias
* the tran plot follows the op plot in the same file
set appendwrite
tran 100u 20m 0 100u
let idd = -i(vsupply)
let ibias = i(vbias)
write idd.raw vdd vrange vp vx vn idd ibias
.endc
.end
