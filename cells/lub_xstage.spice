* ----------------------------------------------------------------------------
* lub_xstage.spice  class-AB push-pull X stage
* ----------------------------------------------------------------------------
* MN is driven from H directly (GN = H, joined in lub_ccii). MP is driven through
* a replica: I(MPD) = I_A + I_MIN - I(MN)/4 and MP copies MPD, so MP falls as MN
* rises. I_Q comes from the fixed lines: 17 nA at tt, 13 nA at ss, 27 nA at ff in
* both ranges (operating point); the sink current is unbounded.
.subckt lub_xstage VDD VSS H X GP GN NBIASQ PBIASQ SLOW

* output pair
* MN = MNA + MNB: W/L 583 in the 2 kHz range, 58 in the 20 kHz range, so that its
* density at I_Q equals the follower load's (W/L 160 at 5 or 50 nA) in both ranges:
* H sits at the load diode's level (0.18 and 0.26 V at tt) and the pair's drains match.
* Weak inversion (gm/ID 27 /V), so gm does not change with the width; L = 0.35 keeps
* the gate capacitance at H low enough for 55 degrees of loop margin at ff
XMNA   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20.4 l=0.35 ad=5.916 as=5.916 pd=41.38 ps=41.38
XMNB   XB GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=183.6 l=0.35 ad=53.24 as=53.24 pd=367.8 ps=367.8
* drain switch, on in the 2 kHz range: the idle fingers' drains leave X in the fast range
XMSN   X SLOW XB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* W/L 5 keeps |VGS| above 0.1 V at ff 70C (lvt PMOS: 0.09 V at 5 nA per W/L);
* at ss 0C GP sits 0.12 V above VSS, enough for MNS
XMP    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS replica
* 1/4 of MN, switched alike
XMNRA  K H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.1 l=0.35 ad=1.479 as=1.479 pd=10.78 ps=10.78
XMNRB  KB H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=45.9 l=0.35 ad=13.31 as=13.31 pd=92.38 ps=92.38
XMSR   K SLOW KB VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
* fixed current I_A: 8x the PBIASQ diode (w=4 l=4), 20 nA nominal
XMA    K PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* I_A - I(MN)/4 to the PMOS side, 1:1; L = 1 for matching, gm/ID 27 /V
XMND   K K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNS   GP K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* minimum current: 0.2x the NBIASQ diode (w=8 l=4), 0.5 nA, so MP never turns fully off
XMMIN  GP NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78

* PMOS diode
* 1/4 of MP by size; its smaller |VDS| makes the copy about 1.6x at tt
XMPD   GP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends lub_xstage
