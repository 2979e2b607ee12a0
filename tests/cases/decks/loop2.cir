* ======================================================================
* loop2.cir
* Two-pole known loop, T0 = 100, poles 1 kHz and 150 kHz
* ======================================================================
.param vdd=0.6 rng=1 vos=-1m kick=0 iq=200n
.include standin.inc
.param gm=1m r1=200k rin=200k c1={1/(2*3.141592653589793*100k*1k)}
* second pole at 150 kHz
.param r2=1k c2={1/(2*3.141592653589793*1k*150k)}
.include loop.inc
.include loop_control.inc
.end
