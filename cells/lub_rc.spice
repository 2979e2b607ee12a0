* ----------------------------------------------------------------------------
* lub_rc.spice  filter resistors, MIM capacitors, range banks
* ----------------------------------------------------------------------------
* R1 VLP to P, R2 X to N; C1 P to VBP, C2 N to VHP (MIM top plates on P, N).
* SLOW high (2 kHz range): each bank's plate to VSS, ten times the capacitance.
* SLOW low (20 kHz range): the bank floats, a keeper holds its plate at P or N.
* Totals at tt 27 C with 30 fF outside at P, 100 fF at N: 4.04 pF and 40.0 pF
* (benches/rc_check.sp). R is centred in the filter at 0.95 of f_nom; the bank centres
* the 2 kHz range between the crossings (design note 31).
* Every res_xhigh_po length carries {rtc}: ngspice drops the kit's tc1, tc2.
* res_high_po lengths do not: ngspice applies that model's own tc.
.subckt lub_rc P X N VLP VBP VHP SLOW VSS

* ---- R1, VLP to P
* Composite for a flat temperature coefficient: res_xhigh_po (-2.47e-3/K) in series
* with res_high_po (+0.51e-3/K) at 17 : 83 of the value, so the poly's drift no longer
* widens the pole's spread over the corners (0.77 to 1.29 of tt in the filter,
* against 0.72 to 1.43 with xhigh_po alone).
* 5 strips of xhigh_po 0.69 x 22.01 um (0.34 MOhm, lengths times {rtc}: ngspice drops
* its tc) and 20 strips of high_po 0.69 x 177.47 um (1.68 MOhm; ngspice applies its tc)
XR1_1  VLP   r1_1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR1_2  r1_1  r1_2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR1_3  r1_2  r1_3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR1_4  r1_3  r1_4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR1_5  r1_4  r1_5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR1_6  r1_5  r1_6  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_7  r1_6  r1_7  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_8  r1_7  r1_8  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_9  r1_8  r1_9  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_10 r1_9  r1_10 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_11 r1_10 r1_11 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_12 r1_11 r1_12 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_13 r1_12 r1_13 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_14 r1_13 r1_14 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_15 r1_14 r1_15 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_16 r1_15 r1_16 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_17 r1_16 r1_17 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_18 r1_17 r1_18 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_19 r1_18 r1_19 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_20 r1_19 r1_20 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_21 r1_20 r1_21 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_22 r1_21 r1_22 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_23 r1_22 r1_23 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_24 r1_23 r1_24 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR1_25 r1_24 P     VSS sky130_fd_pr__res_high_po w=0.69 l=177.47

* ---- R2, X to N
* same strips as R1
XR2_1  X     r2_1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR2_2  r2_1  r2_2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR2_3  r2_2  r2_3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR2_4  r2_3  r2_4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR2_5  r2_4  r2_5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l={22.01*rtc}
XR2_6  r2_5  r2_6  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_7  r2_6  r2_7  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_8  r2_7  r2_8  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_9  r2_8  r2_9  VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_10 r2_9  r2_10 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_11 r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_12 r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_13 r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_14 r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_15 r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_16 r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_17 r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_18 r2_17 r2_18 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_19 r2_18 r2_19 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_20 r2_19 r2_20 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_21 r2_20 r2_21 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_22 r2_21 r2_22 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_23 r2_22 r2_23 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_24 r2_23 r2_24 VSS sky130_fd_pr__res_high_po w=0.69 l=177.47
XR2_25 r2_24 N     VSS sky130_fd_pr__res_high_po w=0.69 l=177.47

* ---- P side
* base C1: two units, about 3.5 pF; with the bank's plate, keeper, R1 and 30 fF: 4.04 pF.
* 4.7 % more area than a tenth of the 2 kHz total: the conveyor's X-port impedance, which
* had lowered the 20 kHz centre, fell to 0.6 of its former value when the follower's tail
* doubled in that range, and the centre at ff 70C, 6 nA reached 25.9 kHz (limit 26)
XC1A P VBP sky130_fd_pr__cap_mim_m3_1 w=29.756 l=29.750
XC1B P VBP sky130_fd_pr__cap_mim_m3_1 w=29.756 l=29.750
* met3 bottom plate to substrate (Magic: 12.37 aF/um^2, 40.99 aF/um, 0.14 um margin)
CC1_PLATE VBP VSS {2*((29.756+0.28)*(29.750+0.28)*12.37e-18+2*(29.756+29.750+0.56)*40.99e-18)}
* bank: 20 units of 29.95 um, about 36 pF (2 kHz total 10.2 times the 20 kHz one). Units
* of 29.46 um set the 2 kHz pole at a tenth of the 20 kHz pole, but left the centre at
* ss 0 C with the passives low 0.8 % under 2600 Hz; 3.4 % more area centres it between
* that crossing (2506 Hz) and ff 70 C with them high (1449 Hz), 3.5 % inside each limit
XC1_BANK1  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK2  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK3  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK4  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK5  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK6  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK7  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK8  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK9  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK10 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK11 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK12 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK13 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK14 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK15 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK16 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK17 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK18 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK19 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC1_BANK20 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
* bank met3 bottom plates, 20 separate units
CC1_BANK_PLATE plate_p VSS {20*((29.95+0.28)*(29.95+0.28)*12.37e-18+2*(29.95+29.95+0.56)*40.99e-18)}
* range switch
* l=1 beats short l here (reverse short-channel effect); w=8 for 12 kOhm at
* ss 0 C, 0.54 V gate; off: 61 pA from P at ff 70 C
XM1_SWITCH plate_p SLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* keeper, n-well on P
* Sets the floating plate's DC to P's; at signal frequencies the bank shunts
* it, so its resistance only sets the plate's settling, and the bank carries the
* plate up with P at power-up.
* W/L 0.42: off in the 2 kHz range its leakage at ff 70C follows V(P) exponentially
* and flows through R1; at W/L 11 that gave 2 % THD, here it is some pA
XM1_KEEPER plate_p SLOW P P sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper n-well to substrate, 1.86 x 4.36 um with its tap (estimate)
XD1_WELL VSS P sky130_fd_pr__model__parasitic__diode_pd2nw area=8.1 perim=12.4
* plate_p wiring (estimate)
CW1 plate_p VSS 5f

* ---- N side
* base C2: two units, about 3.4 pF; with the bank's plate, keeper, R2 and 100 fF: 3.97 pF;
* 4.7 % more area, as C1
XC2A N VHP sky130_fd_pr__cap_mim_m3_1 w=29.131 l=29.136
XC2B N VHP sky130_fd_pr__cap_mim_m3_1 w=29.131 l=29.136
* met3 bottom plate to substrate
CC2_PLATE VHP VSS {2*((29.131+0.28)*(29.136+0.28)*12.37e-18+2*(29.131+29.136+0.56)*40.99e-18)}
* bank: as at P
XC2_BANK1  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK2  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK3  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK4  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK5  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK6  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK7  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK8  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK9  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK10 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK11 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK12 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK13 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK14 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK15 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK16 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK17 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK18 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK19 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
XC2_BANK20 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95
* bank met3 bottom plates
CC2_BANK_PLATE plate_n VSS {20*((29.95+0.28)*(29.95+0.28)*12.37e-18+2*(29.95+29.95+0.56)*40.99e-18)}
* range switch, as at P
XM2_SWITCH plate_n SLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* keeper, n-well on N, as at P
XM2_KEEPER plate_n SLOW N N sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper n-well to substrate (estimate)
XD2_WELL VSS N sky130_fd_pr__model__parasitic__diode_pd2nw area=8.1 perim=12.4
* plate_n wiring (estimate)
CW2 plate_n VSS 5f
.ends lub_rc
