* ----------------------------------------------------------------------------
* lub_follower.spice  bulk-driven PMOS pair, Y to H
* ----------------------------------------------------------------------------
* Signal on M1's body (Y), feedback on M2's body (XF); gates on a common line
* VG. H is the high-impedance output at M1's drain. Tail 10 nA (2 kHz range)
* or 100 nA (20 kHz range) from PBIAS.
* Offset: a Vth step of M1 or M2 reaches the input times gm/gmb (2.7 to 3.0), one
* of M3 or M4 times gm_load/gmb (3.3 to 4.1), fitted on mismatch runs at tt; the
* kit's sigma_Vth is 10.89 mV um (lvt PMOS) and 5.456 mV um (lvt NMOS) over
* sqrt(W L). Every um^2 of pair or load area costs about 0.08 degrees of loop margin
* at ff 70C in the 20 kHz range (M2's body on XF, the mirror pole at D2): design notes.
* Fingers of M1, M2 stay at or above 7 um: the kit's lvt PMOS bin below 7 um has a
* |Vth| about 30 mV lower, which drops S at ss and doubles THD there.
.subckt lub_follower VDD VSS Y XF H NBIAS PBIAS

* tail
* W/L 16 against the PBIAS transistor's 3 (w=12 l=4, held saturated): 11.0 / 10.8 / 11.7 nA
* and 115 / 105 / 119 nA at tt / ss / ff, within 19 % of 10 and 100 nA
XMT    S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* bulk-driven pair
* W/L 18: at ss 0C in the 20 kHz range VG sits on its floor (40 mV) and S is VG plus
* the pair's |VGS|, so W/L alone places S; 18 shares the 0.54 V between the tail
* (70 mV least) and M1 (72 mV least, S - H), THD 0.62 %. 59 um^2 each: the body's
* depletion capacitance loads X through XF, and loop margin at ff 70C, 20 kHz
* range, is 53.7 degrees; 72 um^2 (with 64 um^2 loads) gave 50.4 (design notes)
XM1    H VG S Y sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06
XM2    D2 VG S XF sky130_fd_pr__pfet_01v8_lvt w=58.24 l=3.175 ad=16.8896 as=16.8896 pd=117.06 ps=117.06

* mirror load
* W/L 64 puts D2 on H's level at tt in both ranges (H is set by the X stage's MN):
* systematic offset 0.70 / 0.32 mV (2 kHz / 20 kHz range, extraction, no
* mismatch), where W/L 160 at L 0.5 gave 3.1 / 2.6 mV. L 0.79 halves the drain
* conductance of L 0.5, so H - D2 moves the offset less. 40 um^2 as before: more area
* lowers the mirror pole (gm/C, fixed gm in weak inversion) and the loop margin
* (64 um^2 cost 1.7 degrees at ff 70C, 20 kHz range)
XM3    D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44
XM4    H D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=86.24 l=1.54 ad=12.936 as=12.936 pd=87.44 ps=87.44

* gate line replica
* diode at 12x the pair's density (0.625 / 6.25 nA in W/L 0.19), the density and
* kit bin of the former w=1.5 l=4 at twice the current: S sits 0.12 V below VDD at
* tt, 0.15 V at ff (rest). Half the current leaves VG floating above the loop's
* crossing (the pair's gate-body capacitance bootstraps), +1.1 degrees at ff 70C,
* 20 kHz range, and lifts VG's floor at ss 0C, 20 kHz range, 4 mV (THD 0.70 -> 0.62 %)
XMR    VG VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5.33 ad=0.34 as=0.34 pd=2.68 ps=2.68
* a quarter of the NBIAS diode by W/L (two units of w=4 l=4, 3.0 / 30 nA at tt)
XMRS   VG NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.51 as=0.51 pd=3.68 ps=3.68

.ends lub_follower
