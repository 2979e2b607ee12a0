* ----------------------------------------------------------------------------
* lub_follower.spice  bulk-driven PMOS pair, Y to H
* ----------------------------------------------------------------------------
* Signal on M1's body (Y), feedback on M2's body (XF); gates on a common line
* VG. H is the high-impedance output at M1's drain. Tail 10 nA (2 kHz range)
* or 100 nA (20 kHz range) from PBIAS.
* Offset: a Vth step of M1 or M2 reaches the input times gm/gmb (2.7 to 3.0), one
* of M3 or M4 times gm_load/gmb (3.3 to 4.1), fitted on mismatch runs at tt; the
* kit's sigma_Vth is 10.89 mV um (lvt PMOS) and 5.456 mV um (lvt NMOS) over
* sqrt(W L). Fitted on 100-sample runs (seed 2, extraction, tt), the offset variance
* in mV^2 is about 2050/A_pair + 630/A_load in the 2 kHz range and 2410/A_pair +
* 890/A_load in the 20 kHz range (A in um^2 per device). Area costs loop margin in
* the 20 kHz range: pair area about 0.10 degrees per um^2 at ss_0C_0v54_plow (M2's
* body on XF), load area about 0.05 at ff_70C_0v66_phigh (the mirror pole at D2);
* the lead network RZ in lub_xstage pays for it.
* Fingers of M1, M2 stay at or above 7 um: the kit's lvt PMOS bin below 7 um has a
* |Vth| about 30 mV lower, which drops S at ss and doubles THD there.
.subckt lub_follower VDD VSS Y XF H NBIAS PBIAS

* tail
* W/L 16 against the PBIAS transistor's 3 (w=12 l=4, held saturated): 11.0 / 10.8 / 11.7 nA
* and 115 / 105 / 119 nA at tt / ss / ff, within 19 % of 10 and 100 nA
XMT    S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* bulk-driven pair
* W/L 18: at ss 0C in the 20 kHz range VG sits near its floor (46 mV) and S is VG
* plus the pair's |VGS|, so W/L alone places S (0.434 V, 106 mV below VDD). 185 um^2
* each (four fingers of 14.56 um at L 3.175) for offset: sigma 4.08 / 3.67 mV (2 kHz
* range, seeds 2 / 3, 100 samples each) and 4.51 / 4.04 mV (20 kHz range; 99 of seed
* 2's runs, one fell into a false transient state, design notes), where
* 59 um^2 gave 6.13 / 6.85 mV (seed 2). The 30-sample figure is 4.23 / 4.70 mV.
* The gate line follows VDD, and the pair's gate-body capacitance carries it into P
* and X: 161 um^2 cost 2 dB of supply rejection at tt, 20 kHz range, against 59
XM1    H VG S Y sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06
XM2    D2 VG S XF sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06

* mirror load
* 133 um^2 each (four fingers of 21.56 um at L 1.54) for offset. W/L 56 puts D2 on
* H's level (H is set by the X stage's MN): systematic offset 0.00 / 0.29 mV (2 kHz /
* 20 kHz range, extraction, no mismatch), where W/L 64 at L 1.44 gave 0.27 / 0.62 and
* W/L 64 at L 0.79 (40 um^2) -1.28 / -1.58 mV; the long L's low drain conductance makes
* H - D2 matter less. More area lowers the mirror pole (gm/C, fixed gm in weak
* inversion), and the ff_70C_0v66_phigh margin, and raises THD at ss 0C, 20 kHz range
* (0.45 % with 40 um^2 loads, 0.79 % with 133 um^2, both with the 161 um^2 pair and
* the sink XMRS at w=2)
XM3    D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44
XM4    H D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44

* gate line replica
* diode in W/L 0.19, the density and kit bin of the former w=1.5 l=4 at twice the
* current: with the sink XMRS below, S sits 0.12 V below VDD at tt, 0.14 V at ff 70C
* and 0.11 V at ss 0C in both ranges (extraction, operating point of the loop bench)
XMR    VG VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5.33 ad=0.34 as=0.34 pd=2.68 ps=2.68
* 3/16 of the NBIAS diode by W/L (two units of w=4 l=4), where a quarter was used
* before: less current lifts VG and S, which gives M1 headroom (THD at ss 0C, 20 kHz
* range, 0.78 % at w=2, 0.62 % at 1.5, 0.46 % at 1) and supply rejection (36.0, 36.6,
* 38.5 dB at tt, 20 kHz range), but costs loop margin (54.7 / 56.4 degrees at
* ss_0C_0v54_plow / ff_70C_0v66_phigh, 20 kHz range, at w=2; 52.8 / 53.7 at 1) and
* raises the band-pass centre at ss_0C_0v54_plow, 2 kHz range (2583, 2590, 2603 Hz
* against 2600 at most), all with the 148 um^2 pair
XMRS   VG NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.51 as=0.51 pd=3.68 ps=3.68

.ends lub_follower
