lubfilter bench: low-pass THD at 400 mVpp
* ----------------------------------------------------------------------------
* thd400.sp  low-pass distortion, 400 mVpp at a tenth of the pole
* ----------------------------------------------------------------------------

* supplies and bias
Vvdd    vdd 0 {vdd}
Vibs    ibsup 0 {vdd}
.param ibias=5n
Ibias   ibsup ibias {ibias}
Vrange  range 0 {rng*vdd}
Vcm     vcm 0 {vdd/2}

* 400 mVpp sine on VLP at a tenth of the pole, through 1 kOhm
.param fsig = {200 + 1800*rng}
Vin     vin vcm dc 0 sin(0 0.2 {fsig})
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
save v(vdd) v(range) v(vout) v(xdut.p) v(xdut.x) i(vvdd) v(vin) v(xdut.xr.plate_p) v(xdut.xr.plate_n)
op
let fnom = 2000 + 18000*(v(range) gt v(vdd)/2)
let period = 10/fnom
let tstop = 12*period
set tstop = $&tstop
let tstep = period/2000
set tstep = $&tstep
let tmax = period/200
set tmax = $&tmax
tran $tstep $tstop 0 $tmax
let vp = v(xdut.p)
let vx = v(xdut.x)
let vn = v(vout)
let idd = -i(vvdd)
let vrange = v(range)
let vplate_p = v(xdut.xr.plate_p)
let vplate_n = v(xdut.xr.plate_n)
write thd400.raw v(vout) v(vin) vplate_p vplate_n vdd vrange vp vx vn idd
.endc
.end
