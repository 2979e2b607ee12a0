* ======================================================================
* offset.cir
* Offsets X - P and VOUT - VLP after a decay
* ======================================================================
.param vdd=0.6 rng=1 vos=2.5m kick=20m iq=200n
.include standin.inc
* VOUT 1.5 mV below VLP once a 30 mV start-up error has decayed
vlp lp 0 dc 0.3
bout out 0 v = v(lp) - 1.5m + 30m*exp(-time/1m)
.control
set num_threads=1
tran 100u 20m 0 100u
let idd = -i(vsupply)
let vout = v(out)
let vlp = v(lp)
* offset.raw in ASCII: the ngspice ASCII real case
set filetype=ascii
write offset.raw vout vlp vdd vrange vp vx vn idd
.endc
.end
