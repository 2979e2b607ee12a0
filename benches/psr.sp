lubfilter bench: supply rejection to the low-pass output
* ----------------------------------------------------------------------------
* psr.sp  ripple on VDD, input at AC ground
* ----------------------------------------------------------------------------

* supplies and bias
Vvdd    vdd 0 {vdd} ac 1
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}
Vcm     vcm 0 {vdd/2}

* input at AC ground: VLP on VCM through 1 kOhm
Vin     vin vcm dc 0 ac 0
Rslp    vin vlp 1k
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
save v(vdd) v(range) v(vout) v(xdut.p) v(xdut.x) i(vvdd) v(vin)
op
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
print vp vx vn idd
write psr_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/40
set fstart = $&fstart
let fstop = fnom*40
set fstop = $&fstop
ac dec 100 $fstart $fstop
let vsup = v(vdd)
write psr.raw v(vout) vsup
* low-pass check
alter vvdd ac = 0
alter vin ac = 1
ac dec 100 $fstart $fstop
write psr_lp.raw v(vout) v(vin)
.endc
.end
