# lubfilter datasheet

## 1. Description

lubfilter is a second-order filter for always-on sensor front ends on SKY130, running
from 0.54 to 0.66 V over 0 to 70 °C. A bulk-driven class-AB CCII+ drives two resistors
(res_xhigh_po and res_high_po in series, with opposite temperature coefficients) and two
MIM capacitors, each with a bank that RANGE switches to VSS. The pole is
2 kHz (RANGE low) or 20 kHz (RANGE high), with Q = 1; the pin that is driven selects
low-pass, band-pass or high-pass.

Every figure in this datasheet comes from transistor-level simulation in the runs named
beside each table, at the three corners tt_27C_0v60, ss_0C_0v54 and ff_70C_0v66: the
conveyor core lub_ccii is simulated from the extraction of its layout (layout/core.py), the
bias block and the passive network from their schematics. Noise figures are ngspice .noise
estimates. No figure comes from a behavioural model.

## 2. Pins

The IP has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.54 to 0.66 V; VSS is the substrate |
| IBIAS | in | 5 nA reference current sunk into the IP |
| RANGE | in | static CMOS level: low for the 2 kHz range, high for the 20 kHz range |
| VLP | in | low-pass drive; tie to VCM when not driven |
| VBP | in | band-pass drive; tie to VSS when not driven |
| VHP | in | high-pass drive; tie to VSS when not driven |
| VOUT | out | filter output, at most 100 fF of load |

VCM is VDD/2 and must be filtered: ripple on VCM reaches VOUT as a low-pass input does.

## 3. Transfer function

With an ideal conveyor and R1 = R2 = R, C1 = C2 = C, the output is

    V(VOUT) · (s²C²R² + sCR + 1) = V(VLP) + sCR · V(VBP) + s²C²R² · V(VHP)

In the 2 kHz range only the base capacitor meets VBP and VHP, so band-pass and high-pass
gain is 20 dB lower there; the pole, Q and the low-pass response are the same.

![Low-pass and band-pass responses](plots/responses.png)

## 4. Performance

The table gives the worst figure of each row over the three corners, with its corner and
the span over the corners (or over the 30 mismatch samples at tt). Rows marked missed are
listed with their reasons on signoff/pending; the comparison with the behavioural model is
not built yet.

<!-- results:lubfilter begin -->
<!-- results:lubfilter end -->

Supply current at each corner (idd bench, IBIAS = 5 nA, RANGE static, inputs at rest):

<!-- results:idd begin -->
<!-- results:idd end -->

Q from the band-pass −3 dB bandwidth at each corner (bp bench):

<!-- results:q begin -->
<!-- results:q end -->

The follower's loop gain, broken at XF with the filter as its load, is shown below. The
Z output closes a second, positive loop through P, so the loop gain starts negative, at
−22 to −39 over the corners (loop bench, schematic run of 2026-12-24), and the margin is
the phase travelled past 180° at the unity crossing.

![Follower loop gain](plots/loop.png)

## 5. Recorded behaviour

These figures are recorded at the three corners and are not rows of the specification.

| condition | figure |
|---|---|
| band-pass supply rejection, VCM from an unfiltered 1 MΩ VDD/2 divider (psrdiv) | 3.3 to 4.9 dB |
| RANGE step to the 20 kHz range, V(VOUT) − V(VLP) kick and settling to 2 mV (rangestep) | 15 to 25 mV, within 0.07 ms |
| RANGE step to the 2 kHz range, kick and settling to 2 mV (rangestep) | 24 to 300 mV, within 1.16 ms |
| X-port impedance of the conveyor at f0 (loop bench fixture) | 300 to 661 kΩ |
| V(VOUT) − V(VLP) sigma, 30 samples at tt (offset bench) | 6.1 mV (2 kHz), 7.5 mV (20 kHz) |

Figures in this section come from the schematic run of 2026-12-24, before the core was drawn.

![Layout of the conveyor core](plots/layout.png)

The plots are drawn by tools/plots.py (`make plots`) from the raw files of the run of
section 4, and the layout by tools/layout_png.py (`make layout-png`) from
build/gds/lub_ccii.gds.
