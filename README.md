# lubfilter

lubfilter is a 0.6 V always-on second-order filter IP for a wearable sensor chip on
SKY130. One bulk-driven class-AB second-generation current conveyor (CCII+) works with two
res_xhigh_po resistors and two MIM capacitors, each with a switched bank. RANGE sets the
pole to 2 kHz or 20 kHz, and the pin that is driven selects low-pass (VLP), band-pass (VBP)
or high-pass (VHP), with D(s) = s²C²R² + sCR + 1 (Q = 1). It runs from 0.54 to 0.66 V over
0 to 70 °C with its input centred at half the supply.

Every block is transistors, sized by hand. The conveyor core lub_ccii (follower, X stage and
Z mirror) is drawn by layout/core.py and every row of the specification is judged on its
extraction; the bias block and the passive network are simulated from their schematics.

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
| lub_ccii | cells/lub_ccii.spice, layout/core.py | the conveyor core: follower, X stage, Z mirror, drawn as one cell with XF as its own pin |
| lubfilter | cells/lubfilter.spice | the filter: bias, conveyor (Y = Z = P, XF = X), passives |

## 2. Results

Each table gives, for every row, the worst figure over the corners with its corner, the
span, the netlist it was simulated on, and the run it comes from; the tables are written by
tools/results.py (`make results`) from signoff's own values. Rows that are missed are on
signoff/pending with their reasons. Noise figures are ngspice .noise estimates.

Filter, at the specification's three corners (tt_27C_0v60, ss_0C_0v54, ff_70C_0v66):

<!-- results:lubfilter begin -->
<!-- results:lubfilter end -->

Drawn core alone (DRC in Magic and KLayout, LVS in netgen, follower margin on its
extraction):

<!-- results:lub_ccii begin -->
<!-- results:lub_ccii end -->

Crossings of process, supply, temperature and passives (signoff/crossings.toml):

<!-- results:crossings begin -->
<!-- results:crossings end -->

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
    make layout                              # draw the conveyor core: build/gds/lub_ccii.gds
    make pex                                 # extract it and run the filter on the extraction
    make test                                # tests, layout, sign-off of signoff/*.toml, open items

`make sim` takes RANGE=slow|fast and CORNER=tt_27C_0v60|ss_0C_0v54|ff_70C_0v66 and stops
with the list of valid values on anything else. `make tables` runs tools/tables.py, which
sweeps the four SKY130 1.8 V core devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8,
pfet_01v8_lvt) at the three corners and writes gm/ID, gmb/ID and bulk-driven tables to
build/tables/, with a sizing summary in build/tables/summary.txt. `make sim` simulates the
extraction of build/gds/lub_ccii.gds, so run `make layout` first. `make plots` draws the
datasheet's curves and `make layout-png` the layout picture; `make results` rewrites the
results tables. `make model` and `make sweeps` are not built yet and exit non-zero saying
so.

The targets install the Python packages they use (numpy, pytest, gdstk; matplotlib for the
plots) from requirements.txt. The project also needs, on the machine, ngspice 45, Magic,
netgen and KLayout (which signoff drives for DRC, LVS and extraction), the sky130A kit under
PDK_ROOT and the sign-off command `signoff`. `signoff` judges every figure against the
specification; its last line is the verdict, and only SIGNOFF PASS is signed off. The
configurations end as follows: lub_ccii SIGNOFF PASS; lubfilter and crossings SIGNOFF OPEN,
every item that fails being on signoff/pending.

## 4. Files

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the reason for each size beside the device |
| benches/ | plain ngspice decks, one per figure: bp, lp, psr, noise, thd, thd400, idd, offset, loop, startup, late; psrdiv and rangestep (recorded, no rows); rc_check for the passive block alone |
| layout/ | core.py: the conveyor core drawn with gdstk (`make layout`) |
| tools/ | measure.py (figures and guards from ngspice raw files), rawfile.py, tables.py, plots.py, layout_png.py, results.py, sim.py (`make sim`) |
| tests/ | pytest tests of measure.py; tests/cases/ holds their inputs and the generator that writes them; tests/faults/ the planted layout fault |
| signoff/ | lubfilter.limits.toml and lub_ccii.limits.toml (locked), lubfilter.toml, lub_ccii.toml, crossings.toml, pending |
| doc/ | datasheet.md and its plots (doc/plots/, drawn by tools/plots.py and tools/layout_png.py), design-notes.md, design_review.rst (the review record: every finding, the run that shows it, its present result) |
