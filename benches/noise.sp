lubfilter bench: low-pass output noise
* ----------------------------------------------------------------------------
* noise.sp  .noise at VOUT, 10 Hz to ten times the pole
* ----------------------------------------------------------------------------

* supplies and bias
Vvdd    vdd 0 {vdd}
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}
Vcm     vcm 0 {vdd/2}

* low-pass drive on VLP through 1 kOhm
Vin     vin vcm dc 0 ac 1
Rslp    vin vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device and load
.include ../cells/lub_ccii.spice
.include ../cells/lubfilter.spice
xdut    vdd 0 ibias range vlp vbp vhp vout lubfilter
Cload   vout 0 100f

* xhigh_po body noise, which the kit's model omits
.include noise_twin.inc

* the filter's nodes near mid-supply for the operating point: on the extracted core
* ngspice's Newton search can settle on a false point above VDD at ss 70 C (design notes)
.nodeset v(xdut.p)={vdd/2} v(xdut.x)={vdd/2} v(vout)={vdd/2}

.control
set num_threads=1
* .noise keeps its own vectors; a save list here stops the analysis
op
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
print vp vx vn idd
write noise_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/40
set fstart = $&fstart
let fstop = fnom*20
set fstop = $&fstop
noise v(vout) vin dec 50 5 $fstop
setplot noise1
write noise.raw onoise_spectrum
* low-pass check
ac dec 100 $fstart $fstop
write noise_lp.raw v(vout) v(vin)
.endc
.end
