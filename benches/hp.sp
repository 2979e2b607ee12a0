lubfilter bench: high-pass response and pass-band gain
* ----------------------------------------------------------------------------
* hp.sp  high-pass response, drive on VHP
* ----------------------------------------------------------------------------

* supplies and bias
Vvdd    vdd 0 {vdd}
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}
Vcm     vcm 0 {vdd/2}

* drive through 1 kOhm sources
Vin     vin 0 dc 0 ac 1
Rshp    vin vhp 1k
Rslp    vcm vlp 1k
Rsbp    0 vbp 1k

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
save v(vdd) v(range) v(vout) v(xdut.p) v(xdut.x) i(vvdd) v(vin)
op
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
print vp vx vn idd
write hp_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/40
set fstart = $&fstart
let fstop = fnom*40
set fstop = $&fstop
ac dec 100 $fstart $fstop
let vout = v(vout)
let vin = v(vin)
write hp.raw vout vin
.endc
.end
