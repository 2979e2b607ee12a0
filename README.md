# lubfilter

lubfilter is a 0.6 V always-on second-order filter IP for a wearable sensor chip on
SKY130. One bulk-driven class-AB second-generation current conveyor (CCII+) works with two
res_xhigh_po resistors and two MIM capacitors, each with a switched bank. RANGE sets the
pole to 2 kHz or 20 kHz, and the pin that is driven selects low-pass (VLP), band-pass (VBP)
or high-pass (VHP), with D(s) = s²C²R² + sCR + 1 (Q = 1). It runs from 0.54 to 0.66 V over
0 to 70 °C with its input centred at half the supply.

This is the first cut: every block is transistors at schematic level, sized by hand.
Nothing is drawn yet.

## 1. Block diagram

```
 VLP --R1--+---------------- P (= Y = Z) -----------+
           |                                         |Y                lub_ccii
 VBP --C1--+   C1 bank --[SW]-- VSS                  +-->[ lub_follower ]--H-->[ lub_xstage ]--X--+--R2--+-- VOUT
           |                                         XF <---------------------------------------- +      |
           +<------------------ Z current ----------------[ lub_zmirror ]<-- GP, GN                     C2 -- VHP
                                                                                           C2 bank --[SW]-- VSS
 IBIAS, RANGE --> [ lub_bias ] --> NBIAS, PBIAS (1x | 10x), NBIASQ, PBIASQ (1x), SLOW = not RANGE
```

| block | file | content |
|---|---|---|
| lub_bias | cells/lub_bias.spice | IBIAS diode, range-scaled lines NBIAS/PBIAS (1x or 10x), fixed lines NBIASQ/PBIASQ, RANGE inverter |
| lub_follower | cells/lub_follower.spice | bulk-driven pfet_01v8_lvt pair (signal on M1's body, feedback on M2's body), NMOS mirror load, gate-line replica |
| lub_xstage | cells/lub_xstage.spice | class-AB push-pull X stage, quiescent current from the fixed lines, NMOS half switched with the range |
| lub_zmirror | cells/lub_zmirror.spice | copies of both X-stage halves into Z |
| lub_rc | cells/lub_rc.spice | R1, R2 (2.03 MΩ, res_xhigh_po and res_high_po in series), C1, C2 and their banks, range switches, plate keepers, bottom-plate parasitics |
| lub_ccii | cells/lub_ccii.spice | the conveyor core: follower, X stage, Z mirror |
| lubfilter | cells/lubfilter.spice | the filter: bias, conveyor (Y = Z = P, XF = X), passives |

## 2. Results

The table below gives the worst figure of each row of the specification over the three
corners (tt_27C_0v60, ss_0C_0v54, ff_70C_0v66), with its corner. Every figure comes from
the schematic (no layout is extracted yet) in the run `signoff run signoff/lubfilter.toml`
of 2026-12-24 (signoff 1.6c, its spec/values.csv); noise figures are .noise estimates.
Rows marked **unmet** are on signoff/pending with their reasons.

| row | limit | 2 kHz range | 20 kHz range | status |
|---|---|---|---|---|
| band-pass centre (Hz) | ±30 % | 1887 tt; 1494 ss; 2423 ff | 19 009 tt; 14 657 ss; 24 582 ff | met |
| low-pass gain at f0/10 (dB) | −1.0 to +0.5 | −0.04 ff to +0.08 ss | +0.01 to +0.03 | met |
| supply rejection (dB) | ≥ 30 | 35.5 ss | 35.2 ss | met |
| THD, 300 mVpp at f0/10 (%) | ≤ 1 | 0.33 ss | 0.83 ss | met |
| output noise, .noise estimate (µVrms) | ≤ 300 | 191 tt | 282 ff | met |
| supply current at tt (nA) | ≤ 80 / 800 | 77.6 | 250.3 | met |
| X-to-Y offset sigma, 30 samples at tt (mV) | ≤ 6 | 4.64 | 5.20 | met |
| follower phase margin (deg) | ≥ 50 | 71.2 tt | 55.0 ff | met |
| start-up from 0 V (ms) | ≤ 10 | 0.98 ss | 0.14 ss | met |
| model against transistors | ≤ 10 % | not built | not built | **unmet**, pending |
| stretch: supply rejection (dB) | ≥ 40 | 35.5 ss | 35.2 ss | stretch, unmet |
| stretch: THD at 400 mVpp, tt (%) | ≤ 1 | 0.22 | 0.21 | stretch, met |

The resistors are a series composite of res_xhigh_po and res_high_po whose temperature
coefficients cancel, so that the RC pole stays inside ±30 % at the extreme corners
without trimming (doc/design-notes.md, note 10).

In the 2 kHz range the banks tie to VSS, so only the base capacitor meets VBP and VHP:
band-pass and high-pass gain is then −20 dB (−20.5 dB at tt in the run above) while the
pole, Q and the low-pass response are unchanged. VCM must be filtered: ripple on VCM reaches
VOUT as a low-pass input does, and with VCM taken from an unfiltered VDD/2 divider the
band-pass supply rejection is only 3.3 to 4.9 dB (bench psrdiv). A step of RANGE from the
20 kHz to the 2 kHz range kicks the output by up to 0.3 V, which settles to 2 mV within
1.2 ms (bench rangestep).

## 3. Use

    make sim RANGE=slow CORNER=ss_0C_0v54    # every transistor bench at one corner and range
    make test                                # measurement tests, sign-off of signoff/*.toml, open items

`make sim` takes RANGE=slow|fast and CORNER=tt_27C_0v60|ss_0C_0v54|ff_70C_0v66 and stops
with the list of valid values on anything else. `make tables` runs tools/tables.py, which
sweeps the four SKY130 1.8 V core devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8,
pfet_01v8_lvt) at the three corners and writes gm/ID, gmb/ID and bulk-driven tables to
build/tables/, with a sizing summary in build/tables/summary.txt. `make layout`, `make pex`,
`make model` and `make sweeps` are not built yet and exit non-zero saying so.

The targets install the Python packages they use (numpy, pytest) from requirements.txt.
The project also needs, on the machine, ngspice 45, the sky130A kit under PDK_ROOT and the
sign-off command `signoff`. `signoff` judges every figure against the specification; its
last line is the verdict, and only SIGNOFF PASS is signed off. This first cut ends
SIGNOFF OPEN: every item that fails is on signoff/pending.

## 4. Files

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the reason for each size beside the device |
| benches/ | plain ngspice decks, one per figure: bp, lp, psr, noise, thd, thd400, idd, offset, loop, startup, late; psrdiv and rangestep (recorded, no rows); rc_check for the passive block alone |
| tools/ | measure.py (figures and guards from ngspice raw files), rawfile.py, tables.py, plots.py |
| tests/ | pytest tests of measure.py; tests/cases/ holds their inputs and the generator that writes them |
| signoff/ | lubfilter.limits.toml (locked), lubfilter.toml, pending |
| docs/ | the datasheet and its plots (drawn by tools/plots.py, `make plots`), design notes, the review table |
| doc/ | design review record |
