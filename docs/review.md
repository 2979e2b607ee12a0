# lubfilter review table

Each finding of the design review of the plan (R1 to R15) and of its second reading is
listed below with the test or run that shows it and the present result. Results are from
`signoff run signoff/lubfilter.toml` of 2026-12-24 on the schematic (the README's results
section), unless a bench is named.

| finding | shown by | present result |
|---|---|---|
| R1 pfet_01v8 cannot be biased | every PMOS is pfet_01v8_lvt; `make tables` sweeps pfet_01v8_lvt; idd and startup rows at ss_0C_0v54 | met: all PMOS are lvt; start-up 0.98 ms (2 kHz) and 0.14 ms (20 kHz) at ss |
| R2 X stage on the range-scaled bias | X-stage current printed by the idd bench (ixq_na) in both ranges; noise_20k | met: ixq 17.3 nA (2 kHz) and 17.7 nA (20 kHz) at tt; noise_20k 282 µV worst (ff) |
| R3 one R cannot centre both ranges | bp_fc_2k, bp_fc_20k at every corner; banks sized with their plates' parasitics | met at every corner: 1494 to 2423 Hz and 14.66 to 24.58 kHz, with R a temperature-compensated composite (design note 10) |
| R4 R_X against phase margin | pm_2k, pm_20k; zx_kohm printed by the loop bench | margin met (55.0 degrees worst, ff, 20 kHz range); R_X at f_nom from the loop bench's X-port fixture: 421 kOhm (2 kHz) and 451 kOhm (20 kHz) at tt, 0.2 R, up to 661 kOhm at ss; folded into the centring, not yet into a model |
| R5 offset budget omitted the loads | offset_sigma_2k, offset_sigma_20k (30 fixed-seed samples) | met: 4.64 mV and 5.20 mV |
| R6 bank switches leak, plates below VSS | lp_gain_20k and thd_20k at ff_70C_0v66; plate_min_v printed by the thd bench; benches/rc_check.sp | lp gain +0.01 dB and THD 0.10 % at ff (20 kHz); lowest plate 0.12 V (ss) and 0.18 V (ff); switch R_on 11.6 kOhm at ss (benches/rc_check.sp); the off keepers' leakage at ff, which gave 2 % THD, is fixed (design note 8) |
| R7 a dead or false operating point passes | measure.py guards; tests/test_measure.py cases op_dead, op_rail_high, op_rail_low, op_vxvp_negative, bp_edge_low, bp_edge_high, thd_gain_low, lp_off and op_idd_* | the 54 tests pass |
| R8 ripple through VCM | recorded bench psrdiv: band-pass connection, VCM from a 1 MOhm VDD/2 divider (`signoff sim signoff/lubfilter.toml psrdiv --at rng=0,1`) | 3.3 to 4.9 dB over the corners, as the finding predicts; the README requires a filtered VCM |
| R9 no pin to break the loop | XF is a port of lub_ccii; the loop bench breaks X from XF with a two-injection probe | met on the schematic; the extracted core comes with the layout |
| R10 pin name clash | bias nets named NBIAS, PBIAS, NBIASQ, PBIASQ; lp and idd at tt | met |
| R11 RANGE changes more than the pole | band-pass peak gain printed by bp in both ranges; RANGE-step bench | −20.5 dB (2 kHz) and +0.08 dB (20 kHz) at tt; recorded bench rangestep (`signoff sim signoff/lubfilter.toml rangestep`): V(VOUT) − V(VLP) kicks 15 to 25 mV on the step to the 20 kHz range and 24 to 300 mV on the step back, and settles to 2 mV within 0.07 ms and 1.16 ms |
| R12 Z-mirror mismatch through R1 | vout_vos_mv printed by the offset bench | sigma 6.1 mV (2 kHz) and 7.5 mV (20 kHz) over 30 samples at tt (`signoff sim signoff/lubfilter.toml offset`), over the plan's 5 mV budget; not a row of the specification |
| R13 PSR measured at f_nom/2 | psr_2k, psr_20k | 35.5 dB and 35.2 dB worst (ss), met; the 40 dB stretch rows are missed at ss |
| R14 start-up against V(P), supplies ramping | startup bench (VDD, VCM and IBIAS ramp together) | met at every corner |
| R15 output resistance and current table | idd_2k, idd_20k | 77.6 nA and 250.3 nA at tt, met |
| second reading 1: latch with VCM late | late bench, rows late_vcm_2k and late_vcm_20k (VCM 5 ms late, ±15 mV planted at XF) | no latch: VOUT within 18.0 mV of VLP at every corner |
| second reading 2: binding rows on the extracted core | a kind-analog configuration for lub_ccii | not built yet (no layout); on signoff/pending as lub_ccii-analog |
