* ======================================================================
* biquad.cir
* Series RLC band-pass and low-pass with known poles
* ======================================================================
.param vdd=0.6 rng=0 vos=2m kick=0 iq=65n
.include standin.inc
* f0 = 1/(2 pi sqrt(L C)) = 1873 Hz, Q = sqrt(L/C)/R = 2
.param cval=100n lval={1/((2*3.141592653589793*1873)**2*cval)} rval={sqrt(lval/cval)/2}
vsig in 0 dc 0 ac 1
l1 in a {lval}
c1 a bp {cval}
r1 bp 0 {rval}
* low-pass: the same tank, output across C
vsig2 in2 0 dc 0 ac 1
r2 in2 b {rval}
l2 b c {lval}
c2 c 0 {cval}
.control
set num_threads=1
op
let idd = -i(vsupply)
write bp_op.raw vdd vrange vp vx vn idd
write lp_op.raw vdd vrange vp vx vn idd
ac dec 20 10 1e6
let vout = v(bp)
let vin = v(in)
write bp.raw vout vin
let vout = v(c)
let vin = v(in2)
write lp_binary.raw vout vin
* lp.raw in ASCII: the ngspice ASCII complex case
set filetype=ascii
write lp.raw vout vin
.endc
.end
