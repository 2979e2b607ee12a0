* ======================================================================
* loop1.cir
* Single-pole known loop, T0 = 100, pole 1 kHz
* ======================================================================
.param vdd=0.6 rng=0 vos=1m kick=0 iq=65n
.include standin.inc
* R1 || Rin = 100k: T0 = 1m x 100k; C1 puts the pole at 1 kHz
.param gm=1m r1=200k rin=200k c1={1/(2*3.141592653589793*100k*1k)}
* second pole far out of the sweep
.param r2=1 c2=1e-18
.include loop.inc
.include loop_control.inc
.end
