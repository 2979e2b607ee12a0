* ======================================================================
* thd.cir
* Tone with 1% second harmonic, 200 Hz, variable step
* ======================================================================
.param vdd=0.6 rng=0 vos=1m kick=0 iq=65n
.include standin.inc
* 150 mV tone, output 0.95 x input, second harmonic 1% of the output fundamental
.param fs=200 amp=0.15 gain=0.95
bvin in 0 v = 0.3 + {amp}*sin(2*pi*{fs}*time)
bvout out 0 v = 0.3 + {gain*amp}*(sin(2*pi*{fs}*time) + 0.01*cos(4*pi*{fs}*time + 0.4))
* plates: P dips lower, 40 mV at the trough
bplp plp 0 v = 0.2 + 0.16*sin(2*pi*{fs}*time)
bpln pln 0 v = 0.25 + 0.1*sin(2*pi*{fs}*time)
* follower nodes: S follows the input by 0.2 V/V, H against it; the gate-line sink
* holds the least |VDS|, 60 mV
bvs s 0 v = 0.47 + 0.03*sin(2*pi*{fs}*time)
bvh h 0 v = 0.2 - 0.02*sin(2*pi*{fs}*time)
bvd2 d2 0 v = 0.2
bvg g 0 v = 0.06
.control
set num_threads=1
* 9 periods of 5 ms; the last half holds 4 whole periods
tran 40u 45m 0 40u
let idd = -i(vsupply)
let vout = v(out)
let vin = v(in)
let vplate_p = v(plp)
let vplate_n = v(pln)
let vs = v(s)
let vh = v(h)
let vd2 = v(d2)
let vg = v(g)
write thd.raw vout vin vplate_p vplate_n vdd vrange vp vx vn idd vs vh vd2 vg
.endc
.end
