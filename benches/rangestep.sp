lubfilter bench: settling after a RANGE step
* ----------------------------------------------------------------------------
* rangestep.sp  RANGE up at 20 ms and down at 40 ms, inputs at rest
* ----------------------------------------------------------------------------
* Recorded, not a row. The bank plates move between VSS and their node's DC, so
* each step kicks P and N; the figures are the kick and the time to 2 mV.

* supplies and bias, RANGE stepped with 1 us edges
Vvdd    vdd 0 {vdd}
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 pwl(0 0 20m 0 20.001m {vdd} 40m {vdd} 40.001m 0)
Vcm     vcm 0 {vdd/2}

* low-pass connection at rest
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device and load
.include ../cells/lub_ccii.spice
.include ../cells/lubfilter.spice
xdut    vdd 0 ibias range vlp vbp vhp vout lubfilter
Cload   vout 0 100f

* the filter's nodes near mid-supply for the operating point: on the extracted core
* ngspice's Newton search can settle on a false point above VDD at ss 70 C (design notes)
.nodeset v(xdut.p)={vdd/2} v(xdut.x)={vdd/2} v(vout)={vdd/2}

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(vlp) v(xdut.p) v(xdut.x) i(vvdd)
tran 2u 60m 0 20u
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
write rangestep.raw v(vout) v(vlp) vdd vrange vp vx vn idd
.endc
.end
