=======================
lubfilter design review
=======================

1. Findings on the plan
=======================

The plan was read against the specification before any circuit existed, and read a second
time later. Each finding that held is kept below with its failing case, its severity, the
fix and the test or run that covers it. Present results are in the project's review table
(docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - pfet_01v8 passes 2.3 pA at W/L 10, 0.54 V, ss 0 C: no PMOS bias is possible
     - serious
     - every PMOS is pfet_01v8_lvt; gate biases from diodes or replicas
     - idd, startup at ss_0C_0v54; make tables
   * - R2
     - X stage on the range-scaled lines: 200 nA in the 20 kHz range, Z-current noise too high
     - serious
     - X stage on the fixed lines (NBIASQ, PBIASQ)
     - noise_20k; ixq_na from the idd bench
   * - R3
     - bank plates and junctions add 8 to 13 % to C in the 20 kHz range only
     - serious
     - banks sized with their parasitics so that the 2 kHz total is ten times the 20 kHz one
     - bp_fc_2k, bp_fc_20k
   * - R4
     - R_X with no Miller capacitor: margin needs a small capacitance at X
     - serious
     - capacitance budget at X; R_X folded into the centring
     - pm_2k, pm_20k; zx_kohm
   * - R5
     - the offset budget left out the follower's loads
     - serious
     - pair and load areas sized together
     - offset_sigma_2k, offset_sigma_20k
   * - R6
     - bank switches leak at ff 70 C and the floating plates swing below VSS
     - serious
     - switch R_on and R_off budgets; a keeper holds each floating plate at its node's DC
     - lp_gain_20k, thd_20k at ff; plate_min_v; benches/rc_check.sp
   * - R7
     - a dead conveyor passes the one-sided rows
     - serious
     - every deck prints its operating point; measure.py refuses figures on guards
     - tests/test_measure.py, one case per guard
   * - R8
     - ripple on a VDD/2 VCM reaches the output in band-pass use
     - serious
     - the datasheet requires a filtered VCM
     - a recorded divider bench (not built yet)
   * - R9
     - the loop cannot be broken in the drawn core
     - serious
     - XF is a port of lub_ccii, tied to X in lubfilter
     - loop bench (two-injection probe)
   * - R10
     - the band-pass pin and a bias net shared a name
     - serious
     - bias nets named NBIAS, PBIAS, NBIASQ, PBIASQ
     - lp, idd at tt
   * - R11
     - the 2 kHz range lowers band-pass and high-pass gain by 20 dB
     - serious
     - inherent in the grounded switches; stated in the datasheet
     - bp peak gain in both ranges; a RANGE-step bench (not built yet)
   * - R12
     - Z-mirror mismatch current flows through R1
     - minor
     - X and Z halves matched; V(VOUT) - V(VLP) printed
     - offset bench (vout_vos_mv)
   * - R13
     - supply rejection at f_nom/2 sees a noise gain of 1.40 at ss
     - minor
     - the follower's own rejection budgeted at 36 dB
     - psr_2k, psr_20k
   * - R14
     - start-up measured against the wrong node, with fixed VCM and IBIAS
     - minor
     - measured against V(P); VCM and IBIAS ramp with VDD
     - startup bench
   * - R15
     - output resistance and current table wrong
     - minor
     - corrected sums
     - idd_2k, idd_20k
   * - S1
     - VCM arrives after VDD and IBIAS; with an X-to-Y offset of 10 mV the Z current could
       hold VOUT at a rail
     - serious
     - none needed: simulated with VCM 5 ms late and ±15 mV planted at XF, VOUT returns to
       within 18 mV of VLP at every corner
     - rows late_vcm_2k, late_vcm_20k (late bench)
   * - S2
     - binding rows would be judged on the schematic core only, so a margin lost to layout
       wiring would pass
     - serious
     - a kind-analog configuration for lub_ccii runs the binding rows but the offset on the
       extracted core, with the same locked limits; it comes with the layout
     - signoff/pending (lub_ccii-analog)

2. Changes since the review
===========================

Three changes were made while building the first cut and have not been through an
independent review yet:

- R1 and R2 are about 2.1 MOhm and the capacitors twice the plan's, so that the follower loop
  keeps its margin with the bulk-driven pair's body capacitance at X (design note 1).
- SLOW is a port of lub_ccii, lub_xstage and lub_zmirror: the X stage's NMOS half switches
  its width with the range so that the pair's drains match in both ranges (design note 2).
- R1 and R2 are each a series composite of res_xhigh_po and res_high_po (17 : 83) whose
  temperature coefficients cancel, which brings the band-pass centre inside its window at
  ss and ff (design note 10). High_po's voltage coefficient is not modelled by the kit.
