lubfilter bench: band-pass supply rejection with VCM from a VDD/2 divider
* ----------------------------------------------------------------------------
* psrdiv.sp  ripple on VDD reaching VOUT through an unfiltered VCM
* ----------------------------------------------------------------------------
* Recorded, not a row: it shows why the datasheet asks for a filtered VCM.
* The divider stands for a chip's VDD/2 reference with no filter capacitor.

* supplies and bias
Vvdd    vdd 0 {vdd} ac 1
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}

* the IP's own supply current, apart from the divider's
Vidd    vdd vddip 0

* VCM from a 1 MOhm divider of VDD
Rdiv1   vdd vcm 1meg
Rdiv2   vcm 0 1meg

* band-pass connection: VLP on VCM, VBP at AC ground; Vin drives VLP for the low-pass check
Vin     vin vcm dc 0 ac 0
Rslp    vin vlp 1k
Rsbp    0 vbp 1k
Rshp    0 vhp 1k

* device and load
.include ../cells/lub_ccii.spice
.include ../cells/lubfilter.spice
xdut    vddip 0 ibias range vlp vbp vhp vout lubfilter
Cload   vout 0 100f

* the filter's nodes near mid-supply for the operating point: on the extracted core
* ngspice's Newton search can settle on a false point above VDD at ss 70 C (design notes)
.nodeset v(xdut.p)={vdd/2} v(xdut.x)={vdd/2} v(vout)={vdd/2}

.control
set num_threads=1
* only the nodes the figures and guards use
save v(vdd) v(range) v(vout) v(xdut.p) v(xdut.x) i(vidd) v(vin)
op
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = i(vidd)
let vrange = v(range)
print vp vx vn idd
write psrdiv_op.raw vdd vrange vp vx vn idd
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let fstart = fnom/40
set fstart = $&fstart
let fstop = fnom*40
set fstop = $&fstop
ac dec 100 $fstart $fstop
let vsup = v(vdd)
write psrdiv.raw v(vout) vsup
* low-pass check
alter vvdd ac = 0
alter vin ac = 1
ac dec 100 $fstart $fstop
write psrdiv_lp.raw v(vout) v(vin)
.endc
.end
