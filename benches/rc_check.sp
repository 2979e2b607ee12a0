* ----------------------------------------------------------------------------
* rc_check.sp  lub_rc block bench: R, C, switch, keeper
* ----------------------------------------------------------------------------
* One corner per run. As written: tt 27 C 0.60 V. For ss 0 C 0.54 V: section
* ss, parameters_res_high, parameters_cap_high, .temp 0, vdd=0.54, rtc=1.06719.
* For ff 70 C 0.66 V: section ff, parameters_res_low, parameters_cap_low,
* .temp 70, vdd=0.66, rtc=0.90107. The two includes after .lib override the
* section's nominal res and cap parameters.

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.temp 27
.param vdd=0.60 rtc=0.99507

.include ../cells/lub_rc.spice

* pins at mid-rail; P and N carry the ac and the 300 mVpp tran drive
VP    P    0 dc {vdd/2} ac 1 sin({vdd/2} 0.15 2k)
VN    N    0 dc {vdd/2} ac 1 sin({vdd/2} 0.15 2k)
VLP   VLP  0 dc {vdd/2}
VX    X    0 dc {vdd/2}
VBP   VBP  0 dc {vdd/2}
VHP   VHP  0 dc {vdd/2}
VSLOW SLOW 0 dc 0
* outside loads: conveyor at P (estimate), specified VOUT load at N
CLOAD_P P 0 30f
CLOAD_N N 0 100f
XRC P X N VLP VBP VHP SLOW 0 lub_rc
* short-circuit current at P as a voltage, 1 V per A, for .noise
HSENSE SENSE 0 VP 1
* R1's xhigh_po body noise, as benches/noise_twin.inc puts it in the filter benches
.param rtwin = {5*sw_sky130_fd_pr__res_xhigh_po_rs*(22.01*rtc-0.0592)/(0.634+2*sw_polycd)}
Vr1twin r1twin 0 0
Rr1twin r1twin 0 {rtwin}
Fr1twin VLP xrc.r1_5 Vr1twin 1

.control
set num_threads=1
let vmid = @vp[dc]
let vsupply = 2*vmid
echo "corner: temp $temp C, VDD $&vsupply V"

* resistors, 10 mV across each
alter @vlp[dc] = vmid + 0.01
alter @vx[dc] = vmid + 0.01
op
let r1 = 0.01/(-i(vlp))
let r2 = 0.01/(-i(vx))
set r1_ohm = "$&r1"
echo "R1 $&r1 ohm  R2 $&r2 ohm"
echo "R1 taps 1, 5, 10, 15, 20: $&v(xrc.r1_1) $&v(xrc.r1_5) $&v(xrc.r1_10) $&v(xrc.r1_15) $&v(xrc.r1_20) V"
alter @vlp[dc] = vmid
alter @vx[dc] = vmid

* 20 kHz range: SLOW low, bank floating
alter @vslow[dc] = 0
op
let leak_p = -i(vp)
let leak_n = -i(vn)
let id_switch = @m.xrc.xm1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let r_off = v(xrc.plate_p)/id_switch
let r_keeper = 1/@m.xrc.xm1_keeper.msky130_fd_pr__pfet_01v8_lvt[gds]
* plate capacitance: met3 plates, wire, switch drain junction and overlap
let c_plate = @c.xrc.cc1_bank_plate[capacitance] + @c.xrc.cw1[capacitance]
let c_plate = c_plate + @m.xrc.xm1_switch.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c_plate = c_plate + @m.xrc.xm1_switch.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let r_keeper_limit = 1/(2*pi*20e3*c_plate)
echo "20k plate DC: plate_p $&v(xrc.plate_p) V  plate_n $&v(xrc.plate_n) V  (P, N at $&vmid V)"
echo "20k DC leak: P $&leak_p A  N $&leak_n A"
echo "20k switch off: id $&id_switch A  R_off $&r_off ohm"
echo "20k keeper: R $&r_keeper ohm  1/(2 pi 20k C_plate) $&r_keeper_limit ohm  C_plate $&c_plate F"
ac lin 1 19k 19k
let c20_p = imag(-i(vp))/(2*pi*19e3)
let c20_n = imag(-i(vn))/(2*pi*19e3)
let g20_p = real(-i(vp))
let g20_n = real(-i(vn))
set c20_p = "$&c20_p"
set c20_n = "$&c20_n"
echo "20k C at 19 kHz: P $&c20_p F  N $&c20_n F  (G: P $&g20_p S  N $&g20_n S)"

* R1 noise: xhigh_po heads and body twin, high_po heads and bodies, against 4kT/R1, at 1 kHz
noise v(sense) vp lin 1 1k 1k 1
let r1_square = onoise_rr1twin^2
foreach strip 1 2 3 4 5
  let r1_square = r1_square + onoise_r.xrc.xr1_{$strip}.rend1^2 + onoise_r.xrc.xr1_{$strip}.rend2^2
end
foreach strip 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let r1_square = r1_square + onoise_r.xrc.xr1_{$strip}.rbody^2 + onoise_r.xrc.xr1_{$strip}.rhead^2
end
let in_r1 = sqrt(r1_square)
let in_theory = sqrt(4*1.380649e-23*(273.15+$temp)/$r1_ohm)
let in_all = onoise_spectrum
echo "noise at P, 1 kHz: R1 $&in_r1 A/rtHz  4kT/R1 $&in_theory A/rtHz  everything $&in_all A/rtHz"

* plate swing: 300 mVpp at 2 kHz on P and N, 20 kHz range
tran 2u 3m
meas tran plate_p_max max v(xrc.plate_p) from=1m to=3m
meas tran plate_p_min min v(xrc.plate_p) from=1m to=3m
meas tran plate_n_max max v(xrc.plate_n) from=1m to=3m
meas tran plate_n_min min v(xrc.plate_n) from=1m to=3m
echo "20k plate swing: plate_p $&plate_p_min to $&plate_p_max V  plate_n $&plate_n_min to $&plate_n_max V"

* 2 kHz range: SLOW at VDD, bank on VSS
alter @vslow[dc] = vsupply
op
let leak2_p = -i(vp)
let leak2_n = -i(vn)
let r_on = 1/@m.xrc.xm1_switch.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "2k: plate_p $&v(xrc.plate_p) V  switch R_on $&r_on ohm"
echo "2k DC leak (keeper off): P $&leak2_p A  N $&leak2_n A"
ac lin 1 1.9k 1.9k
let c2_p = imag(-i(vp))/(2*pi*1.9e3)
let c2_n = imag(-i(vn))/(2*pi*1.9e3)
let ratio_p = c2_p/$c20_p
let ratio_n = c2_n/$c20_n
echo "2k C at 1.9 kHz: P $&c2_p F  N $&c2_n F"
echo "2k/20k ratio: P $&ratio_p  N $&ratio_n"
.endc
.end
