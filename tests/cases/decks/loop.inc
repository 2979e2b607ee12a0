* ======================================================================
* loop.inc
* Known loop: VCCS into R1 C1, load Rin, probe at XF
* ======================================================================
* parameters: gm r1 c1 rin r2 c2 (set by the including deck)
* T = gm (R1 || C1 || Rin) / (1 + s R2 C2): driver and load impedances equal at DC,
* so the voltage-injection ratio alone would read twice T
vref ref 0 dc 0.3
* driver: current gm (v(ref) - v(m)) into x
g1 0 x ref m {gm}
r1 x 0 {r1}
c1 x 0 {c1}
* probe: Vprobe + at xf, Iprobe pushes into x
vprobe xf x dc 0 ac 1
iprobe 0 x dc 0 ac 0
* load input resistance
rin xf 0 {rin}
* sensed node m: ideal buffer and the second pole
ebuf b 0 xf 0 1
r2 b m {r2}
c2 m 0 {c2}
