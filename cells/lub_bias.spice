* ----------------------------------------------------------------------------
* lub_bias.spice  bias lines and range inverter
* ----------------------------------------------------------------------------
* Unit current: the 5 nA IBIAS reference. Mirrors halve it to 2.5 nA a branch.
* NBIAS/PBIAS carry 1x density in the 2 kHz range and 10x in the 20 kHz range;
* NBIASQ/PBIASQ stay at 1x. Sizes cite gm/ID figures of build/tables/summary.txt.
.subckt lub_bias VDD VSS IBIAS RANGE NBIAS PBIAS NBIASQ PBIASQ SLOW

* reference diode
* W/L 1 at 5 nA: VGS 0.32 tt, 0.36 ss, 0.24 ff (weak inversion, gm/ID about 28)
XMREF  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed PMOS line
* 0.5x mirror: 2.5 nA keeps the bias share under 10 nA in the slow range
XMQN   PBIASQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 1 diode: |VGS| 0.40 at ss 0C leaves 0.14 V across XMQN at 0.54 V, and at
* ff 70C still 0.10 V, so the diode stays out of triode
XMQP   PBIASQ PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed NMOS line
* 1:1 copy of the PBIASQ diode (2.5 nA) into its own diode, so NBIASQ never moves with RANGE;
* W/L 2 NMOS diode: 0.23 V at tt, 0.28 V at ss
XMQC   NBIASQ PBIASQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQD   NBIASQ NBIASQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* range-scaled PMOS line
* always-on 0.5x branch (2.5 nA)
XMPN1  PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.5x branch (22.5 nA) switched in by RANGE, so the line carries 10x in the fast range
XMPN9  PB9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
* series switch: wide and short so its drop is a few mV at 22.5 nA
XMSW9  PBIAS RANGE PB9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 16 diode: |VGS| 0.42 at 25 nA, ss 0C, leaves 0.12 V across the sinks. At ff 70C
* in the 2 kHz range it sits at 0.02 V, in triode, and the follower tail copies it
* about 2x: no W/L serves both corners (design notes)
XMBP   PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* range-scaled NMOS line
* 1:1 copy of the PBIAS diode: 2.5 or 25 nA
XMNP   NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* W/L 2 diode: 0.23 V (2.5 nA) or 0.32 V (25 nA) at tt, low enough for the sinks it feeds
XMBN   NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
.ends lub_bias
