* ----------------------------------------------------------------------------
* lub_bias.spice  bias lines and range inverter
* ----------------------------------------------------------------------------
* Unit current: the 5 nA IBIAS reference. Mirrors halve it to 2.5 nA a branch.
* NBIAS/PBIAS carry 1x density in the 2 kHz range and 19x in the 20 kHz range;
* NBIASQ/PBIASQ stay at 1x. Every mirror is built from one unit device a side,
* repeated, because this kit's models bin by finger width: copies of unequal width
* differ by tens of mV of threshold.
.subckt lub_bias VDD VSS IBIAS RANGE NBIAS PBIAS NBIASQ PBIASQ SLOW

* reference diode
* two NMOS units (w=2 l=4), 2.5 nA each: VGS 0.29 V tt, 0.34 V ss, 0.23 V ff
XMREF1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed PMOS line
* one unit: 2.5 nA
XMQN   PBIASQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS unit (w=2 l=4), W/L 0.5: |VGS| 0.12 V at ff 70C (4 UT, saturated) and 0.43 V at
* ss 0C, which leaves 0.11 V across XMQN at 0.54 V. I_A in the X stage copies this unit.
XMQP   PBIASQ PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed NMOS line
* one PMOS unit copies PBIASQ into the NMOS diode, so NBIASQ never moves with RANGE
XMQC   NBIASQ PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five NMOS units (w=1.6 l=4), W/L 2: 0.25 V at tt, 0.30 V at ss, 0.18 V at ff.
* The X stage's minimum current copies two of them (1 nA).
XMQD1  NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMQD2  NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMQD3  NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMQD4  NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMQD5  NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78

* range-scaled PMOS line
* The PBIAS "diode" XMBP is not diode-connected: the common-gate XMBC closes its loop
* and holds its drain PD near 0.1 V, so XMBP stays saturated at every corner (|VDS|
* 0.44 to 0.55 V, |VGS| 0.05 to 0.47 V, extracted core). A plain diode at ff 70C in the
* 2 kHz range sat at |VGS| = |VDS| = 0.02 V, in triode, and the tail copied it 2.2 times.
* always-on sink, one unit (2.5 nA)
XMPN1  PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eighteen units (45 nA) switched in by RANGE, so the line carries 19x in the fast range.
* The second nine double the follower's tail, NBIAS and the gate-line sink in that
* range: the loop's gain at 20 kHz then holds Q at 4 nA (1.35 at ff with nine) and the
* D2 mirror pole moves up with the tail, which the crossing at ff with the passives
* high needs at 6 nA
XMPN9A PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9B PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9C PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9D PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9E PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9F PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9G PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9H PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9I PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9J PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9K PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9L PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9M PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9N PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9O PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9P PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9Q PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9R PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series switch: wide and short so its drop is a few mV at 45 nA
XMSW9  PD RANGE PB9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 6, two units of w=12 l=4, against the follower tail's 32 (w=128 l=4, sixteen
* fingers of 8 um). The ratio is 5.3, not 4: XMBP carries 9 % more per square than the
* tail (|VDS| 0.5 V against 0.13 V) and runs 10 % short of its sinks' current (sinks at
* 0.1 V, XMBC's current not quite returned). At half these sizes and nine switched sinks
* the tail ran 8 to 19 % above 10 and 100 nA (11.0, 10.8, 11.7 and 115, 105, 119 nA at
* tt, ss, ff); both doubled together, so the 2 kHz range keeps that density, and the
* 20 kHz range's eighteen sinks give about 200 nA (design note 34).
XMBPA  PD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBPB  PD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* common gate on NBIASQ: PD sits 0.11 V (tt) to 0.12 V (ff) above VSS. At ss 0C in the
* fast range PBIAS is only 0.07 V: XMBC drops to triode, PD follows PBIAS to 0.06 V and
* the sinks lose 12 %.
XMBC   PBIAS NBIASQ PD VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* XMBC's own current, 0.2 to 0.5 nA from PBIASQ (W/L 0.05), returned to PD's sinks by
* a like NMOS from IBIAS so that XMBP carries about the sinks' current. At ff 70C in the
* 2 kHz range XMBS has only 0.05 V across it and still feeds XMBC 0.39 nA.
XMBS   PBIAS PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBR   PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* range-scaled NMOS line
* W/L 8, two units of w=16 l=4, 4/3 of XMBP: 3.0 or 57 nA at tt (1x or 19x)
XMNPA  NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNPB  NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* W/L 2 diode of two units (w=4 l=4): 0.25 V (3.0 nA) at tt; the follower's gate-line
* sink copies 3/16 of it
XMBN1  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two more units switched in by RANGE: in the 20 kHz range the diode is W/L 4, so the
* gate-line sink copies 3/32 and stays near its former 20 kHz current while the line
* doubles. At 3/16 it pulled VG down at ss 70C, 0.54 V and the supply rejection there
* fell by 3 dB
XMBN3  NB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN4  NB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSWN  NBIAS RANGE NB2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range inverter
* long PMOS: an lvt PMOS at VSG = 0 leaks 0.4 nA per W/L 0.5 at ff 70C; L = 4 cuts it to 0.05 nA
XMIP   SLOW RANGE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN   SLOW RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimates)
CW1    PBIASQ VSS 5f
CW2    PBIAS VSS 5f
CW3    NBIAS VSS 5f
CW4    SLOW VSS 5f
CW5    NBIASQ VSS 5f
CW6    PD VSS 5f
.ends lub_bias
