* ======================================================================
* noise.cir
* Resistor noise: white density sqrt(4kTR), unit gain
* ======================================================================
.param vdd=0.6 rng=1 vos=-3m kick=0 iq=200n
.include standin.inc
vsig in 0 dc 0.3 ac 1
* out has no other load: gain 1, density sqrt(4kTR)
r1 in out 100k
.control
set num_threads=1
op
let idd = -i(vsupply)
write noise_op.raw vdd vrange vp vx vn idd
ac dec 10 1 1e6
let vout = v(out)
let vin = v(in)
write noise_lp.raw vout vin
noise v(out) vsig dec 10 1 1e6
* noise1 holds the spectrum, noise2 the totals: both go to noise.raw, totals first
setplot noise2
write noise.raw
set appendwrite
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
.endc
.end
