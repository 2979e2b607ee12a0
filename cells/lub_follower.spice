* ----------------------------------------------------------------------------
* lub_follower.spice  bulk-driven PMOS pair, Y to H
* ----------------------------------------------------------------------------
* Signal on M1's body (Y), feedback on M2's body (XF); gates on a common line
* VG. H is the high-impedance output at M1's drain. Tail 10 nA (2 kHz range)
* or 100 nA (20 kHz range) from PBIAS.
.subckt lub_follower VDD VSS Y XF H NBIAS PBIAS

* tail
* W/L 16 against the PBIAS transistor's 3 (w=12 l=4, held saturated): 11.0 / 10.8 / 11.7 nA
* and 115 / 105 / 119 nA at tt / ss / ff, within 19 % of 10 and 100 nA
XMT    S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* bulk-driven pair
* W/L 18 keeps |VGS| at 50 nA, ss 0C, low enough for VG to stay above VSS and high
* enough to hold S 0.12 V above the loads; 60 um^2 each balances offset against the
* body's depletion capacitance, which loads X through XF. gmb/gm 0.28 (gmb/ID 5.7 /V)
XM1    H VG S Y sky130_fd_pr__pfet_01v8_lvt w=33 l=1.8 ad=9.57 as=9.57 pd=66.58 ps=66.58
XM2    D2 VG S XF sky130_fd_pr__pfet_01v8_lvt w=33 l=1.8 ad=9.57 as=9.57 pd=66.58 ps=66.58

* mirror load
* W/L 160 holds VGS at 0.31 V at 50 nA, ss 0C, 0.12 V below the common source;
* short L keeps the mirror pole (gm/C) above 4x the loop's unity-gain frequency
XM3    D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XM4    H D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* gate line replica
* diode at 40x the pair's density: S sits n*UT*ln(40) plus the body effect below VDD
* (0.12 V at tt, 0.11 V at ss, 0.15 V at ff), so the tail keeps its headroom at ss
XMR    VG VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
* half the NBIAS diode (w=8 l=4): 1.25 / 12.5 nA
XMRS   VG NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lub_follower
