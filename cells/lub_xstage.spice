* ----------------------------------------------------------------------------
* lub_xstage.spice  class-AB push-pull X stage
* ----------------------------------------------------------------------------
* MN is driven from H directly (GN = H, joined in lub_ccii). MP is driven through a
* replica MNR: I(MPD) = I_A + I_MIN - I(MNR), and MP is four times MPD, so MP falls
* as MN rises. MNR is 1/4 of MN in the 2 kHz range and 1/16 in the 20 kHz range, so
* I_Q = 4 (I_A + I_MIN) / (1 + 4 I(MNR)/I(MN)). With the former 1/8 it was 17 and 23 nA
* at tt (13.5 and 17 at ss 0C, 26 and 35 at ff 70C, extracted core, with the PMOS path's
* former 0.5/1 fingers); the supply current is now 66.3 / 391 nA at tt. The PMOS path
* carries half of the stage's transconductance in the slow range but less in the fast
* range, where its two mirror poles would cost the loop its margin at ff 70C. Each mirror is made of
* repeated fingers of one size: this kit bins its models by finger width, and a
* 1.25 um diode against 2.5 um output fingers had copied 2.5 times, not 4.
.subckt lub_xstage VDD VSS H X GP GN GI NBIASQ PBIASQ SLOW

* output NMOS
* MN = MNA + MNB, W/L 622 in the 2 kHz range and 97 in the 20 kHz range: its density
* at I_Q is the follower load's, so H sits on the load diode D2 (H - D2: 0.1 / 3.1 mV
* at tt, 9.0 / 11.9 at ss 0C, -10.2 / -5.5 at ff 70C, 2 kHz / 20 kHz range, extracted
* core) and the pair's drains match. L = 0.35 keeps the
* gate capacitance at H low. MNA: eight fingers of 4.25 um, the unit of its Z copy and
* of the replica's fixed part
XMNA1   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA2   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA3   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA4   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA5   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA6   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA7   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNA8   X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
* MNB: sixteen fingers of 11.475 um, switched in for the 2 kHz range
XMNB    XB GI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=183.6 l=0.35 ad=53.24 as=53.24 pd=367.8 ps=367.8
* lead network at H
* the 2 kHz-only fingers (XMNB, XMNRB, the Z copy's XMNZB) take their gates from GI
* behind RZ, so their capacitance gives H a zero and a pole around the loop's crossing
* in the 20 kHz range; no DC flows in RZ. 32 strips of 0.35 x 6 um, about 1.4 MOhm at
* tt: with the 20 kHz range's doubled tail the crossing sits higher, and 15.5 um strips
* (3.6 MOhm) put the zero too low for it (design note 34). Plain lengths here; the
* signed-off extraction carries l times {rtc} (tools/rtc_extract.py, design note 33)
XRZ_1  GN   rz1  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_2  rz1  rz2  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_3  rz2  rz3  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_4  rz3  rz4  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_5  rz4  rz5  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_6  rz5  rz6  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_7  rz6  rz7  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_8  rz7  rz8  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_9  rz8  rz9  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_10 rz9  rz10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_11 rz10 rz11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_12 rz11 rz12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_13 rz12 rz13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_14 rz13 rz14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_15 rz14 rz15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_16 rz15 rz16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_17 rz16 rz17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_18 rz17 rz18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_19 rz18 rz19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_20 rz19 rz20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_21 rz20 rz21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_22 rz21 rz22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_23 rz22 rz23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_24 rz23 rz24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_25 rz24 rz25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_26 rz25 rz26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_27 rz26 rz27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_28 rz27 rz28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_29 rz28 rz29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_30 rz29 rz30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_31 rz30 rz31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XRZ_32 rz31 GI   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
* drain switch, on in the 2 kHz range: the idle fingers' drains leave X in the fast range
XMSN    X SLOW XB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* output PMOS
* eight fingers of 1/2, W/L 4. At ss 0C GP sits 0.12 V above VSS, enough for MNS and
* MMIN. Fingers of 2 um^2 so that MP and its Z copy match: at 0.5/1 their mismatch let
* supply ripple into Z (design note 22)
XMP1    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8    X GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS replica
* 1/16 of MNA (half a finger, 2.125 um) and, switched in for the 2 kHz range, 52.275 um
* more, so that the whole replica is still 1/4 of MN in that range. The 1/16 lowers the
* PMOS path's share of the gain in the 20 kHz range, where the doubled tail brought the
* crossing near that path's poles at ff 70C, 6 nA (design note 34)
XMNRA1  K H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.125 l=0.35 ad=0.61625 as=0.61625 pd=4.83 ps=4.83
XMNRB   KB GI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=52.275 l=0.35 ad=15.16 as=15.16 pd=105.13 ps=105.13
XMSR    K SLOW KB VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
* fixed current I_A: three units of the PBIASQ diode (w=2 l=4), 7.5 nA
XMA1    K PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2    K PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3    K PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I_A - I(MNR) to the PMOS side, 1:1: two fingers of 0.6/1 each, K at 0.30 V (tt),
* 0.36 V (ss), 0.22 V (ff). The small gates keep the pole at K fast.
XMND    K K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNS    GP K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* minimum current: two units of the NBIASQ diode (w=1.6 l=4), 1 nA, so MP never turns
* fully off
XMMIN1  GP NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMMIN2  GP NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PMOS diode
* two fingers of MP's size (1/2): MP copies it four times
XMPD1   GP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2   GP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lub_xstage
