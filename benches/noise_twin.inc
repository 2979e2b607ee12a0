* ----------------------------------------------------------------------------
* noise_twin.inc  4kT/R of the res_xhigh_po bodies, for .noise only
* ----------------------------------------------------------------------------
* The kit's xhigh_po body is behavioural (voltage coefficients), so ngspice gives it
* no noise; only its heads are noisy (high_po is noisy as it stands). A linear twin of
* each resistor's five xhigh_po bodies, shorted by a 0 V source, injects its 4kT/R
* current across those strips through a CCCS. It carries no current in op, ac or tran.
* The strips are reached by hierarchical name inside the filter instance xdut, and the
* sheet parameters come from the combined library.
.param rtwin = {5*sw_sky130_fd_pr__res_xhigh_po_rs*(22.01*rtc-0.0592)/(0.634+2*sw_polycd)}

* R1: VLP to xdut.xr.r1_5
Vr1twin r1twin 0 0
Rr1twin r1twin 0 {rtwin}
Fr1twin vlp xdut.xr.r1_5 Vr1twin 1

* R2: X to xdut.xr.r2_5
Vr2twin r2twin 0 0
Rr2twin r2twin 0 {rtwin}
Fr2twin xdut.x xdut.xr.r2_5 Vr2twin 1
