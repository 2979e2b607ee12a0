* ----------------------------------------------------------------------------
* lub_follower.spice  bulk-driven PMOS pair, Y to H
* ----------------------------------------------------------------------------
* Signal on M1's body (Y), feedback on M2's body (XF); gates on a common line
* VG. H is the high-impedance output at M1's drain. Tail 10 nA (2 kHz range)
* or 200 nA (20 kHz range) from PBIAS.
* Offset: a threshold step of M1 or M2 reaches the input times gm/gmb (2.7 to 3.0), one of
* M3 or M4 times gm_load/gmb (3.3 to 4.1). Pair and load area pay for it in loop margin,
* which the lead network RZ in lub_xstage buys back (design notes 18 and 21).
* Pair fingers stay at 7 um or more: the lvt PMOS bin below 7 um has |Vth| about 30 mV
* lower, which drops S at ss and doubles THD there.
.subckt lub_follower VDD VSS Y XF H NBIAS PBIAS

* tail
* W/L 32 against the PBIAS transistor's 6 (two units of w=12 l=4, held saturated). The
* 20 kHz range runs about 200 nA here; at W/L 16 that density put PBIAS 0.04 V above
* VSS at ss 0C, 0.54 V, the PBIAS sinks fell into triode with PD and the supply reached
* the tail through them (supply rejection 26 dB, design notes). Sixteen fingers of 8 um
XMT    S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=257.16 ps=257.16

* bulk-driven pair
* W/L 18: at ss 0C in the 20 kHz range VG sits near its floor and W/L alone places S
* (106 mV below VDD). 185 um^2 each for offset: 4.23 / 4.70 mV over the 30 samples,
* about 3.9 / 4.3 mV over 400 (59 um^2 gave about 6.7 mV)
XM1    H VG S Y sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06
XM2    D2 VG S XF sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06

* mirror load
* W/L 56 puts D2 on H's level (systematic offset 0.00 / 0.29 mV, extraction, no
* mismatch); the long L's low drain conductance makes H - D2 matter less. 133 um^2 for
* offset; more area lowers the mirror pole and raises THD at ss 0C
XM3    D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44
XM4    H D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44

* gate line replica
* W/L 0.19: S sits 0.12 V below VDD at tt, 0.14 V at ff 70C, 0.11 V at ss 0C
XMR    VG VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5.33 ad=0.34 as=0.34 pd=2.68 ps=2.68
* 3/16 of the NBIAS diode by W/L: less current lifts VG and S for M1's headroom and the
* supply rejection, more keeps the loop margin and the 2 kHz centre at ss_0C_0v54_plow
XMRS   VG NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.51 as=0.51 pd=3.68 ps=3.68

.ends lub_follower
