* ----------------------------------------------------------------------------
* lub_rc.spice  filter resistors, MIM capacitors, range banks
* ----------------------------------------------------------------------------
* R1 VLP to P, R2 X to N; C1 P to VBP, C2 N to VHP (MIM top plates on P, N).
* SLOW high (2 kHz range): each bank's plate to VSS, ten times the capacitance.
* SLOW low (20 kHz range): the bank floats, a keeper holds its plate at P or N.
* Totals at tt 27 C with 30 fF outside at P, 100 fF at N: 3.80 pF and 38.3 pF
* (benches/rc_check.sp); R and the bank are centred in the filter at 0.94 of f_nom.
* Every res_xhigh_po length carries {rtc}: ngspice drops the kit's tc1, tc2.
.subckt lub_rc P X N VLP VBP VHP SLOW VSS

* ---- R1, VLP to P
* 10 strips of 0.69 x 67.59 um: 212 kOhm each, 2.12 MOhm at tt 27 C
* w=0.69 for 0.15% mismatch sigma and a small width bias (w=0.35: 0.3%)
XR1_1  VLP  r1_1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_2  r1_1 r1_2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_3  r1_2 r1_3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_4  r1_3 r1_4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_5  r1_4 r1_5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_6  r1_5 r1_6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_7  r1_6 r1_7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_8  r1_7 r1_8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_9  r1_8 r1_9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR1_10 r1_9 P    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
* R1 body noise
* The kit's body resistor is behavioural (voltage coefficients), so ngspice
* gives it no noise; only the heads are noisy. A linear twin of the body value,
* shorted by a 0 V source, injects its 4kT/R current across R1. It carries no
* current in op, ac or tran. Needs the combined library's sheet parameters.
VR1_NOISE r1_noise VSS 0
RR1_NOISE r1_noise VSS {10*sw_sky130_fd_pr__res_xhigh_po_rs*(67.59*rtc-0.0592)/(0.634+2*sw_polycd)}
FR1_NOISE VLP P VR1_NOISE 1

* ---- R2, X to N
* same strips as R1
XR2_1  X    r2_1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_2  r2_1 r2_2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_3  r2_2 r2_3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_4  r2_3 r2_4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_5  r2_4 r2_5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_6  r2_5 r2_6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_7  r2_6 r2_7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_8  r2_7 r2_8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_9  r2_8 r2_9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
XR2_10 r2_9 N    VSS sky130_fd_pr__res_xhigh_po w=0.69 l={67.59*rtc}
* R2 body noise, as for R1
VR2_NOISE r2_noise VSS 0
RR2_NOISE r2_noise VSS {10*sw_sky130_fd_pr__res_xhigh_po_rs*(67.59*rtc-0.0592)/(0.634+2*sw_polycd)}
FR2_NOISE X N VR2_NOISE 1

* ---- P side
* base C1: two units, about 3.4 pF; with the bank's plate, keeper, R1 and 30 fF: 3.80 pF
XC1A P VBP sky130_fd_pr__cap_mim_m3_1 w=29.08 l=29.075
XC1B P VBP sky130_fd_pr__cap_mim_m3_1 w=29.08 l=29.075
* met3 bottom plate to substrate (Magic: 12.37 aF/um^2, 40.99 aF/um, 0.14 um margin)
CC1_PLATE VBP VSS {2*((29.08+0.28)*(29.075+0.28)*12.37e-18+2*(29.08+29.075+0.56)*40.99e-18)}
* bank: 20 units, about 34.5 pF: nine times the 20 kHz total plus the plate's share,
* trimmed so that the filter's 2 kHz pole is a tenth of its 20 kHz pole
XC1_BANK1  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK2  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK3  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK4  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK5  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK6  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK7  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK8  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK9  P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK10 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK11 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK12 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK13 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK14 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK15 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK16 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK17 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK18 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK19 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC1_BANK20 P plate_p sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
* bank met3 bottom plates, 20 separate units
CC1_BANK_PLATE plate_p VSS {20*((29.03+0.28)*(29.03+0.28)*12.37e-18+2*(29.03+29.03+0.56)*40.99e-18)}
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
* base C2: two units, about 3.3 pF; with the bank's plate, keeper, R2 and 100 fF: 3.73 pF
XC2A N VHP sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.475
XC2B N VHP sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.475
* met3 bottom plate to substrate
CC2_PLATE VHP VSS {2*((28.47+0.28)*(28.475+0.28)*12.37e-18+2*(28.47+28.475+0.56)*40.99e-18)}
* bank: as at P
XC2_BANK1  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK2  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK3  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK4  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK5  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK6  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK7  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK8  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK9  N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK10 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK11 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK12 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK13 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK14 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK15 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK16 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK17 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK18 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK19 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
XC2_BANK20 N plate_n sky130_fd_pr__cap_mim_m3_1 w=29.03 l=29.03
* bank met3 bottom plates
CC2_BANK_PLATE plate_n VSS {20*((29.03+0.28)*(29.03+0.28)*12.37e-18+2*(29.03+29.03+0.56)*40.99e-18)}
* range switch, as at P
XM2_SWITCH plate_n SLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* keeper, n-well on N, as at P
XM2_KEEPER plate_n SLOW N N sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper n-well to substrate (estimate)
XD2_WELL VSS N sky130_fd_pr__model__parasitic__diode_pd2nw area=8.1 perim=12.4
* plate_n wiring (estimate)
CW2 plate_n VSS 5f
.ends lub_rc
