* ======================================================================
* standin.inc
* Ideal operating-point stand-in for test decks
* ======================================================================
* parameters: vdd rng vos kick iq (set by the including deck)
vsupply vdd 0 dc {vdd}
vrng vrange 0 dc {rng*vdd}
* P and N at mid-rail; X offset from P, plus a kick decaying in 1 ms
bvp vp 0 v = v(vdd)/2
bvn vn 0 v = v(vdd)/2
bvx vx 0 v = v(vdd)/2 + {vos} + {kick}*exp(-time/1m)
* supply load sized for iq
rload vdd 0 {vdd/iq}
