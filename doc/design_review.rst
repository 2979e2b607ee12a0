=======================
lubfilter design review
=======================

1. Findings on the plan
=======================

The plan was read against the specification before any circuit existed, and read a second
time later (S1, S2). Each finding that held is kept below with its failing case, its
severity, the fix, the test or run that covers it and its present result. Present results
are from the runs of the README's results section (`signoff run` of signoff/lubfilter.toml,
signoff/lub_ccii.toml and signoff/crossings.toml, with the conveyor core extracted from its
layout) unless another bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 18 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - R1
     - pfet_01v8 passes 2.3 pA at W/L 10, 0.54 V, ss 0 C: no PMOS bias is possible
     - serious
     - every PMOS is pfet_01v8_lvt; gate biases from diodes or replicas
     - idd, startup at ss_0C_0v54; make tables
     - met: every PMOS is lvt; start-up 0.84 ms (2 kHz) and 0.15 ms (20 kHz) at ss; supply current at ss 57.0 and 205 nA
   * - R2
     - X stage on the range-scaled lines: 200 nA in the 20 kHz range, Z-current noise too high
     - serious
     - X stage on the fixed lines (NBIASQ, PBIASQ)
     - noise_20k; icore_na from the idd bench
     - met: the core draws 55.7 nA (2 kHz) and 175 nA (20 kHz) at tt, the bias block 10.6 and 59.1 nA; noise_20k 291 µVrms worst (ff)
   * - R3
     - bank plates and junctions add 8 to 13 % to C in the 20 kHz range only
     - serious
     - banks sized with their parasitics so that the 2 kHz total is ten times the 20 kHz one
     - bp_fc_2k, bp_fc_20k
     - met: 1560 to 2460 Hz and 14.91 to 24.45 kHz over the corners, 1492 to 2578 Hz and 15.37 to 24.11 kHz over the crossings
   * - R4
     - R_X with no Miller capacitor: margin needs a small capacitance at X
     - serious
     - capacitance budget at X; R_X folded into the centring
     - pm_2k, pm_20k; zx_kohm
     - met: margin 61.6 degrees worst (ff, 20 kHz range); R_X at f_nom 291 to 528 kOhm from the loop bench fixture, folded into the centring
   * - R5
     - the offset budget left out the follower's loads
     - serious
     - pair and load areas sized together
     - offset_sigma_2k, offset_sigma_20k
     - met: 4.23 mV (2 kHz) and 4.70 mV (20 kHz) over the 30 samples (design note 18)
   * - R6
     - bank switches leak at ff 70 C and the floating plates swing below VSS
     - serious
     - switch R_on and R_off budgets; a keeper holds each floating plate at its node's DC
     - lp_gain_20k, thd_20k at ff; plate_min_v; benches/rc_check.sp
     - met: lp gain −0.02 to +0.07 dB; THD at ff 0.34 % (2 kHz) and 0.10 % (20 kHz); lowest floating plate 0.12 V (ss, 20 kHz range)
   * - R7
     - a dead conveyor passes the one-sided rows
     - serious
     - every deck prints its operating point; measure.py refuses figures on guards
     - tests/test_measure.py, one case per guard
     - the 58 tests pass
   * - R8
     - ripple on a VDD/2 VCM reaches the output in band-pass use
     - serious
     - the datasheet requires a filtered VCM
     - the recorded divider bench psrdiv (benches/psrdiv.sp, run by `make recorded` at the
       three corners, both ranges, on the extracted core)
     - as the finding predicts: 4.2 to 4.9 dB (2 kHz range) and 4.5 to 4.9 dB (20 kHz range)
       over the corners (the datasheet's recorded runs); the README and datasheet require a
       filtered VCM
   * - R9
     - the loop cannot be broken in the drawn core
     - serious
     - XF is a port of lub_ccii, tied to X in lubfilter
     - loop bench (two-injection probe)
     - met: the loop bench breaks X from XF on the extracted core; ccii_pm 61.6 to 72.2 degrees (signoff/lub_ccii.toml)
   * - R10
     - the band-pass pin and a bias net shared a name
     - serious
     - bias nets named NBIAS, PBIAS, NBIASQ, PBIASQ
     - lp, idd at tt
     - met
   * - R11
     - the 2 kHz range lowers band-pass and high-pass gain by 20 dB
     - serious
     - inherent in the grounded switches; stated in the datasheet
     - bp peak gain in both ranges; a RANGE-step bench (not built yet)
     - band-pass peak −21.1 dB (2 kHz) and −1.0 dB (20 kHz) at tt; RANGE steps recorded by the rangestep bench (schematic run): kicks up to 0.3 V, settled to 2 mV within 1.2 ms
   * - R12
     - Z-mirror mismatch current flows through R1
     - minor
     - X and Z halves matched; V(VOUT) - V(VLP) printed
     - offset bench (vout_vos_mv)
     - V(VOUT) − V(VLP) sigma 4.5 mV (2 kHz) and 6.1 mV (20 kHz) over the 30 samples at tt; not a row of the specification
   * - R13
     - supply rejection at f_nom/2 sees a noise gain of 1.40 at ss
     - minor
     - the follower's own rejection budgeted at 36 dB
     - psr_2k, psr_20k
     - met: 37.8 dB (2 kHz) and 35.7 dB (20 kHz) worst, at ss; the 40 dB stretch rows are missed at ss
   * - R14
     - start-up measured against the wrong node, with fixed VCM and IBIAS
     - minor
     - measured against V(P); VCM and IBIAS ramp with VDD
     - startup bench
     - met at every corner and crossing: 0.84 ms worst
   * - R15
     - output resistance and current table wrong
     - minor
     - corrected sums
     - idd_2k, idd_20k
     - met: 66.3 nA and 234 nA at tt
   * - S1
     - VCM arrives after VDD and IBIAS; with an X-to-Y offset of 10 mV the Z current could
       hold VOUT at a rail
     - serious
     - none needed: simulated with VCM 5 ms late and ±15 mV planted at XF, VOUT returns to
       within 18 mV of VLP at every corner
     - rows late_vcm_2k, late_vcm_20k (late bench)
     - met: VOUT within −19.4 to +17.3 mV of VLP at every corner
   * - S2
     - binding rows would be judged on the schematic core only, so a margin lost to layout
       wiring would pass
     - serious
     - lub_ccii is drawn (layout/core.py); signoff/lubfilter.toml and signoff/crossings.toml
       list it with its layout, so every row runs on its extraction, and
       signoff/lub_ccii.toml (kind analog) judges DRC, LVS and the loop margin on it
     - signoff/lub_ccii.toml; the netlist column of the README's results
     - met: lub_ccii ends SIGNOFF PASS; every row of lubfilter and crossings runs on the extracted core

2. Findings on the first cut
============================

The landed first cut was reviewed with a whole sign-off run and scratch runs of single
benches. Each finding is kept below with its failing case, the fix, the run that shows it
and its present result.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 18 20

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - present result
   * - F1
     - start-up judged against zero offset: a sample settling flat at 14.5 mV was refused
     - serious
     - start-up runs to V(X) − V(P) within 5 mV of its own settled value and I(VDD) within
       10 % of idle (design note 12)
     - rows startup_2k, startup_20k; startup_mc_2k, startup_mc_20k (30 samples at tt);
       test cases startup_offset and startup_wandering
     - met: start-up 0.84 and 0.15 ms worst (ss); over the 30 samples at most 0.76 and 0.08 ms
   * - F2
     - no headroom at ss_0C_0v54 in the 20 kHz range: the gate-line sink in triode, the
       tail's and M1's VSD down to 75 mV over 300 mVpp; THD 0.83 %
     - serious
     - a bias whose PBIAS transistor is held saturated and an X stage of matched fingers set H at the loads' level (design notes 16, 17); the gate-line sink narrowed; headroom rows added
     - thd_20k at ss_0C_0v54; the follower's operating point at every corner
     - THD at ss in the 20 kHz range 0.67 % (was 0.83 %), 0.55 % worst over the crossings; 4 kT/q for every device is not met: rows follower_vds_2k and follower_vds_20k give 2.59 and 1.38 kT/q, listed on signoff/pending after three attempts (design note 19)
   * - F3
     - noise twin (0 V source, linear resistor, CCCS) inside the product cell lub_rc
     - serious
     - the twin is a bench-side include, benches/noise_twin.inc, reaching the resistor's
       inner nodes by hierarchical name (design note 6)
     - noise_2k, noise_20k; no V, R, F or B element in cells/
     - met: 150.97 and 281.95 µVrms at ff before and after the move (schematic); cells/
       holds kit devices only
   * - F4
     - PBIAS diode in triode at ff_70C_0v66: follower tail 2.2 times its ratio, I(VDD)
       120.4 nA at ff in the 2 kHz range, 77.6 nA at tt (3 % margin)
     - serious
     - the PBIAS transistor is no longer a diode: a common-gate NMOS on NBIASQ holds its drain near 0.1 V; the tail is W/L 16; every mirror is one unit device repeated (design notes 16, 17)
     - rows idd_2k, idd_20k (tt), idd_2k_corners, idd_20k_corners (every corner); the idd
       bench prints the bias block's and the core's current apart
     - met: the tail at 10.8 to 11.7 nA and 105 to 119 nA over the corners (idd bench operating point when the bias repair was merged); idd_2k 66.3 nA at tt, 17 % under its limit; 57.0 to 80.5 nA and 205 to 259 nA over the corners, per corner in the datasheet
   * - F5
     - the input pair's wells carried no capacitance to substrate, about 50 fF on X
     - serious
     - the core is drawn with each pair half in its own n-well, and the extraction carries
       the wells' capacitance; the estimated wire and well capacitors left the cells
     - ccii_pm (signoff/lub_ccii.toml), pm_2k, pm_20k on the extracted core
     - met: the pair's wells are drawn and extracted (about 10 fF each for the first 81 um² wells, from Magic's 120 aF/um²); ccii_pm 61.6 degrees worst on the extraction
   * - F6
     - the loop bench's fixture conveyor hung on the device's own bias lines
     - serious
     - the fixture has its own lub_bias, supply and IBIAS (design note 14)
     - pm_2k, pm_20k unchanged within a degree
     - met: 71.220 to 71.222 degrees at tt (2 kHz), 55.013 to 55.008 at ff (20 kHz),
       schematic
   * - F7
     - stale documents: design notes 1 and 4, pending reasons, the datasheet's loop gain,
       the follower's replica comment
     - minor
     - brought to the runs
     - the documents
     - met: design notes 1, 4 and 6, the pending reasons, the datasheet's loop gain (now −26 to −46, t0 of the loop bench) and the replica's comment brought to the runs
   * - F8
     - the pair's source-body junction sits 0.18 V forward at ff 70 C, 0.57 nA at the
       −150 mV signal peak; the vertical PNP is not modelled
     - minor (watch item)
     - none: a watch item for THD at ff
     - thd_2k, thd_20k at ff_70C_0v66
     - watch item: THD at ff 0.34 % (2 kHz) and 0.10 % (20 kHz)
   * - F9
     - offset mean +3.3 to +3.8 mV over the 30 samples: a systematic part
     - minor
     - loads sized so that D2 sits at H's level in both ranges (W/L 56), with their length for a low drain conductance (design note 18)
     - rows offset_mean_2k, offset_mean_20k (mean of the 30 samples, ±2 mV)
     - met: mean 0.80 mV (2 kHz) and 1.22 mV (20 kHz) over the 30 samples; with no mismatch 0.00 and 0.29 mV
   * - F10
     - Q from the −3 dB bandwidth 1.05 to 1.33 against Q = 1
     - minor
     - the Z copies are 7/8 of their X-stage devices finger for finger (the 2 kHz-only NMOS copy 15 of 16 fingers), and the replica is a quarter of MN in the 2 kHz range and an eighth in the 20 kHz range (design note 24)
     - rows q_2k, q_20k (0.85 to 1.2 at every corner)
     - met: Q 1.00 to 1.04 (2 kHz) and 1.05 to 1.18 (20 kHz) over the corners
   * - F11
     - `make sim RANGE=slow CORNER=ss_0C_0v54` exited 2 at every corner and range
     - serious
     - make sim prints the chosen range's rows only and exits 0 when they hold or are open
       on signoff/pending, as signoff does (design note 13)
     - `make sim` at each corner and range, exit status
     - met: `make sim` exits 0 at each of the three corners in both ranges, printing only that
       range's rows; the follower's headroom rows are reported as open on signoff/pending
   * - F12
     - no bench drove VHP: the high-pass response and the 2 kHz range's −20 dB high-pass gain
       were stated but never simulated
     - minor
     - the recorded bench hp drives VHP through 1 kOhm with VLP on VCM and VBP on VSS and
       prints the gain at 10 f_nom; the datasheet's responses show all three modes
     - bench hp at each corner and range (no row), test case hp_known
     - met: −21.0 dB (2 kHz range) and −1.7 dB (20 kHz range) at tt, signoff sim hp on the
       extracted core; the 20 kHz range's loss is the conveyor's β bandwidth near 200 kHz
   * - F13
     - the model's THD was three times lower than the transistors' (design note 27)
     - minor
     - P's current with the rails' junctions, R_X against V(P) and X's curvature under load
       fitted from loaded fixtures (design note 27)
     - make sweeps: model against the thd and thd400 benches at each corner and range
     - within 30 % at ff and in the 2 kHz range at tt and ss; at tt in the 20 kHz range up
       to 39 % above the transistors (safe side); at ss in the 20 kHz range 0.42 % against
       0.61 % at 400 mVpp (make sweeps of 2026-12-25), a watch item: the dynamic range given
       there is optimistic

3. Findings on the drawn core and on the plan after it
======================================================

The drawn core (G1 to G9) and the plan for the work after it (P1 to P4) were reviewed by
one reviewer each. Each finding is kept below with the run that covers it and its present
result, from the runs of the README's results section unless another bench is named.
P1, P3 and P4 concern the fully differential version and the drawn passives and macro,
which are later work: their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 18 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - G1
     - VOUT cannot drive its next stage: 1 pF on VOUT put the 20 kHz centre at ss at
       13.45 kHz
     - serious
     - the datasheet states the unbuffered load the rows assume (100 fF) and gives the
       centre and Q with 0.1, 0.5, 1 and 2 pF; a buffered output is later work
     - the recorded load bench (bp with --at cload, `make recorded`, three corners, both
       ranges); the datasheet's operating conditions and its table "Load on VOUT"
     - stated, not removed: with 0.5 pF the 20 kHz centre at ss is 14.20 kHz, with 1 pF
       13.48 kHz, under 14 kHz; Q stays 0.96 to 1.16 up to 2 pF; the 2 kHz range moves
       under 3 % (`make recorded`, extracted core with {rtc})
   * - G2
     - noise_20k held only at 5 nA: 315 µVrms at ff at 4.25 nA
     - serious
     - follower tail doubled in the 20 kHz range (design note 34)
     - rows noise_2k_ibias, noise_20k_ibias (4 and 6 nA, three corners)
     - met: 240 µVrms worst (ff, 20 kHz range, 4 nA)
   * - G3
     - margin, Q and centre rode on IBIAS: 48.6 degrees and Q 1.31 at 4.25 nA, 44.8 degrees
       at 5.75 nA at crossings
     - serious
     - follower tail doubled in the 20 kHz range, RZ shortened, replica a sixteenth there
       (design note 34); the 2 kHz bank centred (design note 31)
     - rows fc_*_ibias, q_*_ibias, pm_*_ibias, thd_*_ibias at 4 and 6 nA; zx recorded
       against its bound (datasheet, "Over the bias range")
     - met at the three corners: margin 57.2 degrees, Q 0.94 to 1.10; at the crossings at
       4 and 6 nA, which no row judges, 47.2 and 49.8 degrees (design note 34, watch item)
   * - G4
     - Q at two crossings 1.278 and 1.219, neither judged nor listed
     - serious
     - rows x_q_2k and x_q_20k in signoff/crossings.toml; the change of G3
     - x_q_2k, x_q_20k
     - met: Q 0.94 to 1.16 at the six crossings
   * - G5
     - the 2 kHz centre 0.8 % inside its upper limit at ss_0C_0v54_plow
     - minor
     - bank units 29.95 um instead of 29.46 (design note 31)
     - bp at the six crossings (x_bp_fc_2k, x_bp_fc_20k)
     - met: 1445 to 2496 Hz, 3.2 % and 4.0 % inside; 20 kHz range 15018 to 24532 Hz, 7.3 %
       and 6.0 % inside
   * - G6
     - .ci/run exited 2 with the system's externally managed python3
     - serious
     - packages in build/venv, python3-venv from apt where missing (design note 32)
     - .ci/run in a fresh clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME
     - met: `.ci/run` in a fresh clone with PATH=/usr/local/bin:/usr/bin:/bin (the system's
       python3, which its distribution marks externally managed) and an empty HOME exits 0
       in 13 minutes (2026-12-25): lub_ccii and crossings SIGNOFF PASS, lubfilter SIGNOFF
       OPEN on listed items
   * - G7
     - the record's R8 row said the divider bench was not built
     - minor
     - R8 names psrdiv
     - R8 above
     - done
   * - G8
     - the headroom row's worst device at ff in the 2 kHz range is the diode-connected XMR
     - minor
     - design note 19 names the limiting device of each range and the diode-connected ones
     - design note 19; thd bench's per-device figures
     - done: XMR (diode) 2.59 kT/q at ff in the 2 kHz range, the sink XMRS (not a diode)
       1.38 kT/q at ss in the 20 kHz range; both rows stay listed
   * - G9
     - supply rejection under 30 dB on 7 of 30 samples at ss in the 20 kHz range
     - serious
     - later work: supply rejection of 40 dB won where the ripple enters the X stage
     - sampled rows at ss (not built yet)
     - open, later work: on the present core some fixed-seed samples at ss in the 20 kHz
       range still fall below 30 dB (signoff/pending, psr-samples-ss); the sampled rows at
       tt (psr_mc_2k, psr_mc_20k) are met
   * - P1
     - a pseudo-differential pair of today's halves rejects almost nothing
     - serious
     - the differential version is re-planned as fully differential
     - later work: the differential version
     - open, later work
   * - P2
     - a drawn cell loses {rtc}
     - serious
     - tools/rtc_extract.py writes signoff's extraction with every res_xhigh_po length
       times {rtc}; lub_ccii is signed off on it (`extracted`) in every configuration
       (design note 33)
     - `make extracted`; lub_ccii, lubfilter and crossings on build/extracted/lub_ccii_rtc.spice
     - done for the core's RZ; lub_rc and the macro, later work, use the same script
   * - P3
     - the loop and model benches cannot run on the macro alone
     - serious
     - leaves listed beside the macro; the loop deck carries the macro's strap capacitance
     - later work: the drawn passives and the macro
     - open, later work
   * - P4
     - interleaved R1 and R2 strips couple the filter's two resistors unseen
     - serious
     - R1 and R2 drawn as separate arrays
     - later work: the drawn passives
     - open, later work

4. Changes since the review
===========================

These changes were made after the reviews and have not been through an independent
review yet:

- R1 and R2 are about 2.1 MOhm and the capacitors twice the plan's, so that the follower loop
  keeps its margin with the bulk-driven pair's body capacitance at X (design note 1).
- SLOW is a port of lub_ccii, lub_xstage and lub_zmirror: the X stage's NMOS half switches
  its width with the range so that the pair's drains match in both ranges (design note 2).
- R1 and R2 are each a series composite of res_xhigh_po and res_high_po (17 : 83) whose
  temperature coefficients cancel, which brings the band-pass centre inside its window at
  ss and ff (design note 10). High_po's voltage coefficient is not modelled by the kit.
- The conveyor core is drawn as one cell (layout/core.py): the input pair as an ABBA common
  centroid with each half in its own n-well inside its own n-tap ring and the group in a
  p-tap guard ring, the loads interdigitated, each X-stage half interleaved with its Z copy.
  The cells lost their estimated wire and well capacitors, which the extraction now gives.
- The operating-point benches set .nodeset on P, X and VOUT at VDD/2 (design note 15).
- The bias block's PBIAS transistor is held saturated by a common-gate NMOS instead of
  being diode-connected, and every mirror is built of one unit device repeated (design
  notes 16, 17).
- The 2 kHz-only NMOS fingers of the X stage and its Z copy take their gates through RZ,
  a 3.6 MOhm poly resistor inside the drawn core, which makes a lead network at H (design
  note 21); the pair and loads grew to 185 and 133 um² a device (design note 18).
- The behavioural model model/lubfilter.va is fitted at each corner and range by the bench
  `model` (tools/fit.py) from simulations of the extracted core and its bias block, and
  checked against the transistors' band-pass, low-pass and supply benches (rows
  model_fc_2k, model_fc_20k; design notes 25 to 28). `make sweeps` records THD against
  amplitude on it.
- Two planted circuit faults were added (design note 29): the Z copy of the X stage's NMOS
  drawn as the replica's one finger (caught by q_20k) and C2's range bank of nine units
  (caught by bp_fc_2k).
- The rows hold over IBIAS 4 to 6 nA: in the 20 kHz range the follower's tail and the
  range-scaled lines carry twice their former current, RZ is 32 strips of 6 um, the
  replica's fixed part is half a finger, and the base capacitors are 4.7 % larger (design
  note 34); the 2 kHz banks' units are 29.95 um (design note 31).
- lub_ccii is signed off in every configuration on its extraction with RZ's lengths
  times {rtc} (tools/rtc_extract.py, design note 33), and the Python packages live in
  build/venv (design note 32).
