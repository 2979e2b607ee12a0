lubfilter bench: band-pass centre frequency and peak gain
* ----------------------------------------------------------------------------
* bp.sp  band-pass response, drive on VBP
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
Rsbp    vin vbp 1k
Rslp    vcm vlp 1k
Rshp    0 vhp 1k

* device and load
.include ../cells/lub_ccii.spice
.include ../cells/lubfilter.spice
xdut    vdd 0 ibias range vlp vbp vhp vout lubfilter
* the unbuffered load on VOUT that the rows assume; make recorded steps it to 0.1, 0.5,
* 1 and 2 pF (tools/recorded.py)
.param cload=100f
Cload   vout 0 {cload}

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
write bp_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/40
set fstart = $&fstart
let fstop = fnom*40
set fstop = $&fstop
ac dec 100 $fstart $fstop
let vout = v(vout)
let vin = v(vin)
write bp.raw vout vin
.endc
.end
