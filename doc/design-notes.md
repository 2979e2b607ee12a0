# lubfilter design notes

Each note is a design failure met while building the first cut, with its cause and its
fix. Figures name the run or bench that showed them. Scratch runs were made with ngspice
45 on the kit's combined models at tt 27 C, ss 0 C and ff 70 C, in both ranges.

## 1. Follower loop with 17 degrees of margin

The first follower had a 135 um² input pair (W = 90, L = 1.5) and R = 4.3 MOhm. Its loop,
broken at XF with Y held, crossed unity at 31 kHz (2 kHz range) with 17 degrees of margin.
The cause is the bulk-driven pair itself: M2's body is XF, so the body's depletion
capacitance to the channel, about 0.5 pF, hangs on X, and with R2 = 4.3 MOhm it puts a pole
near 60 kHz. The plan's budget of 60 fF at X did not count the body.

Fix: the pair went to 60 um² each, R1 and R2 to about 2.1 MOhm with the capacitors
doubled (the X pole moves by 4 against the loop's unity gain), the follower loads to short
L (0.5 um) for a mirror pole well above the loop's unity gain, and the X-stage PMOS half to
small gates so that its mirror node is fast. On the schematic the loop bench then gave
55.0 to 81.7 degrees over the corners (`signoff run signoff/lubfilter.toml` of
2026-12-24, before the core was drawn); the drawn core's figures are in the README's results.

## 2. Systematic X-to-Y offset of up to 14 mV

With the follower on the range-scaled lines and the X stage on the fixed lines, the pair's
drains sat at different voltages: D2 (the load diode) moves by n UT ln 10 = 80 mV between
ranges while H, set by the X-stage NMOS at a fixed current, does not. The lvt pair's drain
sensitivity (DIBL and channel-length modulation, referred to the body by gm/gmb = 3.6)
turned 60 mV of drain mismatch into 8 mV of offset: +7.9 mV at tt in the 2 kHz range,
−9.3 mV at ss in the 20 kHz range, +13.7 mV at ff. The start-up row measures X to within
5 mV of P, so it could never settle. Longer pair and load lengths moved the offset by at
most 1.5 mV.

Fix: the X-stage NMOS (and its Z copy and replica) is split into a fixed part and a part
that SLOW switches in for the 2 kHz range, so that its density at I_Q equals the load
diode's density in both ranges. H then sits at D2's level at every corner and range. This
adds SLOW to the ports of lub_xstage, lub_zmirror and lub_ccii. Offsets at the operating
point are now −2.4 to +2.4 mV.

## 3. PMOS lvt diodes in triode at ff

At ff 70 C a pfet_01v8_lvt of W/L 16 passes 2.5 nA at |VGS| = 0.02 V. A diode-connected
device there has |VDS| = |VGS|, far below 4 UT, and its mirrors copied 2 to 3 times their
ratio: the X-stage quiescent current was 37 nA at ff against 12 nA at tt.

Fix: the diodes whose range does not demand a large W/L (the fixed PBIASQ line, the X
stage's PMOS diode and output pair) were narrowed to W/L 1 to 5, so that they run at
|VGS| above 0.1 V at ff. The quiescent current now spans 13 to 27 nA over the corners. The
range-scaled PBIAS diode cannot do the same: it must carry 25 nA at ss 0 C within 0.42 V
and 2.5 nA at ff 70 C above 0.1 V, and the lvt PMOS spread of 0.32 V between those corners
leaves no W/L that does both. The follower tail therefore runs 2.2 times its ratio at ff
in the 2 kHz range; the gate-line replica and the matched drains keep the follower working.

## 4. X stage too weak at ss

With I_A at half its present value the X stage idled at 7 nA at ss and could not source
the 7.4 nA that the doubled capacitors draw at 300 mVpp: THD was 1.67 % at ss in the 2 kHz
range. Fix: I_A doubled, to 8 times the PBIASQ diode: 20 nA nominal, 11.9 nA at ss and
17.1 nA at ff (operating point of the idd bench); THD there fell to 0.29 %, and 0.33 % in
the schematic sign-off run of 2026-12-24.

## 5. Loop gain negative at low frequency

The loop bench breaks the follower loop at XF, as the plan asks, but the Z output closes a
second loop through P inside it. With XF held, that loop's DC gain is about 25 (the X and Z
halves see different drain voltages, and the difference current flows through R1), so the
return ratio at XF starts near −25 and the open loop has a right-half-plane pole. The first
margin calculation, 180 plus the phase, read 440 degrees. Fix: tools/measure.py counts the
margin as the phase travelled past 180 degrees when the return ratio starts negative (a
stable loop must then circle −1 once counter-clockwise) and prints t0_sign; a test with an
analytic inner loop covers it.

## 6. Resistor noise missing

ngspice makes res_xhigh_po a behavioural element with no thermal noise: R1 gave
1.3e-15 A/√Hz against 6.2e-14. Fix: a noise twin for each resistor, a linear copy of its
body value that is shorted by a 0 V source and whose noise current a current source puts
across the resistor. It carries no current in op, ac or tran; its noise is within 0.04 % of
4kT/R (benches/rc_check.sp at tt, ss and ff). The twin first sat inside lub_rc, which put
ideal elements in a product cell that LVS or an extraction would drop (finding F3 of the
review); it is now a bench-side include, benches/noise_twin.inc, that reaches the
resistor's inner nodes by hierarchical name (xdut.xr.r1_5), and lub_rc holds kit devices
only. The noise figures did not move (150.97 and 281.95 µVrms at ff before and after).

## 7. Range switch on-resistance

A short-channel nfet_01v8_lvt switch had 174 kOhm at ss 0 C because this kit raises the
threshold at short L. Fix: L = 1 (25 kOhm per 4 um of width at ss 0 C); the banks use
W = 8.

## 8. THD of 2 % at ff from the bank keepers

In the 2 kHz range the keepers (pfet_01v8_lvt, W/L 11, gate on SLOW = VDD) are off, but at
ff 70 C an lvt PMOS passes about 1 nA per W/L at zero gate voltage, so with V(P) swinging
0.3 Vpp their leakage changed exponentially with the signal and flowed through R1 and R2.
THD at ff in the 2 kHz range was 2.0 %, and 0.12 % with the keepers removed (fourier of
VOUT in a copy of the thd deck). Fix: keepers of W/L 0.42; THD there is 0.20 %. Their
resistance in the 20 kHz range no longer matters, since the bank carries the plate with P.

## 9. THD of 1.7 % at ss in the 20 kHz range

At ss 0 C, 0.54 V, 100 nA, the load diodes sat at 0.33 V and the common source only
0.09 V above them; the common source follows the input common mode by about 0.2 V/V, so at
the low signal peak M1 reached triode (fourier: X 1.76 %, P 0.50 %). Fix: loads of W/L 160
(with the X-stage NMOS doubled to keep the drains matched, and its length cut to 0.35 um to
keep the loop margin at ff), and the pair at W/L 18, which raises the common source by
15 mV at ss. THD there is 0.80 %.

## 10. Band-pass centre out of the window at ss and ff

With R of res_xhigh_po alone the passives move the pole by 0.73 (ss 0 C, resistor and MIM
high, poly tc restored by rtc) to 1.45 (ff 70 C, low) against the row's 0.70 to 1.30, a
spread of 1.96 against the window's 1.86.

Attempt 1 centred R (l = 66.46 um per strip) and the 2 kHz bank (20 units of 29.35 um) at
1881 Hz and 18.94 kHz at tt with the first conveyor: ss gave 1360 Hz and 13.03 kHz, ff
2740 Hz and 27.41 kHz.

Attempt 2 re-centred after the conveyor's sizes settled (l = 67.59 um, bank units of
29.03 um): tt 1863 Hz and 18.70 kHz, ss 1362 Hz and 13.38 kHz (2.7 % and 4.5 % short), ff
2662 Hz and 26.71 kHz (2.4 % and 2.7 % over). Centring alone cannot close the row.

Attempt 3 removed the cause: the poly's −2.47e-3/K drift stacks on the process corners.
Each resistor is now 17 % res_xhigh_po and 83 % res_high_po, whose +0.51e-3/K cancels it
to first order (ngspice applies high_po's own temperature coefficient; rtc still scales
the xhigh_po lengths). The kit's other positive-coefficient resistors were ruled out by
simulation: diffusion resistors carry 6 to 10 fF/kOhm of junction, and res_iso_pw adds a
quarter of the node capacitance, has no noise in ngspice and spoils the supply rejection
through its deep n-well. The composite costs about 11,000 um² of resistor area and 0.28 pF
of poly capacitance along each resistor. Re-centred (high_po strips 177.47 um, xhigh_po
22.01 um, bank units 29.46 um), the band-pass centre is 1494 to 2423 Hz and 14.66 to
24.58 kHz over the corners, with 4.7 % margin at worst (the README's run). High_po's
voltage coefficient and the spread of its temperature coefficient are not in the kit's
model, so neither can be checked in simulation.

## 11. Noise 16 % too high from a misplaced noise twin

After the composite resistor went in, noise in the 20 kHz range at ff rose from 289 to
327 µVrms. The xhigh_po noise twin (note 6) had been re-sized to the xhigh_po share of R,
but its current was still injected across the whole resistor, so its noise voltage was
R/R_xhigh, six times too large in power. Fix: the twin now sits across the xhigh_po strips
alone; benches/rc_check.sp gives R1's noise within 0.04 % of 4kT/R1, and the noise row
reads 282 µVrms at worst.

## 12. Start-up refused for a part that starts

The start-up bench first measured until V(X) − V(P) came within 5 mV of zero. A mismatch
sample whose offset settles at 14.5 mV (tt, 20 kHz range, sample 10) started in under
1 ms, flat from then on with I(VDD) at idle, and was reported as "not settled at 20 ms"
(finding F1 of the review). Fix: the start-up time runs from VDD at 90 % until
V(X) − V(P) is within 5 mV of its own settled value and I(VDD) within 10 % of idle, as the
locked start-up definition now says. The test cases startup_offset (a 14 mV offset that
settles: starts) and startup_wandering (never settles: refused) cover it, and the rows
startup_mc_2k and startup_mc_20k run start-up over the 30 mismatch samples at tt.

## 13. The README's first command failed at every corner

`make sim RANGE=slow CORNER=ss_0C_0v54` exited 2 at every corner and range (finding F11):
`signoff sim CONFIG BENCH --at rng=R` judges every row that reads the bench against the
figures of this run, so the 20 kHz rows were "missed" on the 2 kHz run and the rows stated
at typical were judged at ss. Fix: make sim runs tools/sim.py, which runs `signoff sim`
for each bench at the chosen range, prints signoff's lines only for the rows of that range
that apply at that corner, and exits 1 only on a failed bench or a missed row that
signoff/pending does not list as open, as signoff does. The behaviour of signoff sim itself is on signoff/pending as a tool row.

## 14. The loop fixture hung on the device's bias

The loop bench's X-port fixture, a second conveyor, shared the device's bias lines: a
second tail gate on PBIAS and more (finding F6). Fix: the fixture has its own lub_bias,
supply and IBIAS. The margins moved by under 0.01 degree (71.220 to 71.222 at tt and
55.013 to 55.008 at ff on the schematic), so the first figures stood.

## 15. A false operating point on the extracted core

With the core drawn, every bench that starts from an operating point failed at the
crossing ss 70 C, 0.54 V, passives high, in the 20 kHz range: ngspice settled on V(X) =
1.64 V, V(VOUT) = −0.80 V and −2.2 mA from VDD, a point above the supply that no part can
reach (crossings run of 2026-12-24). The start-up bench, which ramps the supply from 0 V,
settled normally there, so the part starts; the schematic, whose elements come in another
order, found the right point. Fix: the operating-point benches set .nodeset on P, X and
VOUT at VDD/2, a guide for Newton's first step that does not hold the nodes. There the
band-pass centre is then 15.53 kHz and the loop margin 57.9 degrees; at tt the figures did
not move (bp 1924.3 Hz, Q 1.148).

## 16. More supply current on the drawn core

On the extracted core, idd_2k at tt was 86.2 nA against 77.6 nA on the schematic (core
77.1 against 68.4 nA, run of 2026-12-24). The layout had split XMP into two fingers of
2.5 um against a single 1.25 um diode XMPD, and this kit bins its models by finger width:
the diode's threshold was 46 mV lower (|Vth| 0.398 V against 0.444 V), so MP copied it 2.5
times instead of 4, and I_Q rose from 17 to 22 nA in the X stage and its Z copy. The same
binning made I_A 13.5 nA instead of 17.7 and the PBIAS sinks 29.7 nA instead of 25. Fix:
every mirror is built from one unit device repeated, written finger by finger in the
schematic wherever the total width would fall in another bin. idd_2k at tt is now 67.1 nA
on the extraction.

## 17. PBIAS diode in triode at ff (finding F4)

At ff 70 C a saturated lvt PMOS of W/L 64 passes 13 nA with VSG = 0, so no gate voltage
could hold the old tail at 10 nA, and the plain PBIAS diode sat at |VDS| = 0.02 V. Fix: the
tail is W/L 16 (w=64 l=4) and the PBIAS transistor W/L 3; it is no longer diode-connected,
but held saturated by a common-gate NMOS on NBIASQ that sets its drain near 0.1 V (|VDS|
0.44 to 0.55 V). The tail lands at 10.8 to 11.7 nA and 105 to 119 nA over the corners,
within 19 % of its ratio, and I(VDD) in the 2 kHz range is 85.1 nA at ff.

## 18. Offset sigma over 6 mV on the drawn core

The first run on the extracted core gave 8.12 and 8.94 mV of X-to-Y offset sigma over the
30 fixed-seed samples at tt, where the schematic gave 4.64 and 5.20 mV. The drawing was not
the cause: over seeds 31 to 130 the same core gives 6.7 mV on the schematic and 7.4 mV on
the extraction. The first 30 seeds drew low on the schematic, and any change of the netlist
hands each seed's draws to other devices, so the 30-sample figure moves by about ±13 % with
no physical change. A threshold step of M1 or M2 reaches the input times gm/gmb (2.7 to
3.0), one of M3 or M4 times gm_load/gmb (3.3 to 4.1), and each um² of pair or load area
costs about 0.08 degrees of loop margin at ff in the 20 kHz range (M2's body on XF, the
mirror pole at D2). A first step, loads at W/L 64 and L = 0.79 um, put D2 on H's level and
removed most of the systematic offset (finding F9: 3.1 and 2.6 mV with no mismatch, then
0.7 and 0.3 mV). Fix: the area was bought with the margin that the lead network of note 21
gives. The pair is 185 um² a device (w = 58.24, l = 3.175, W/L 18.3 kept, fingers of
14.56 um) and the loads 133 um² (w = 86.24, l = 1.54, W/L 56), which gives 4.23 and 4.70 mV
over the 30 samples and about 3.9 and 4.3 mV over 400; the offset with no mismatch is 0.00
and 0.29 mV. Two trades were measured and not kept: a ratioed pair and mirror (3:2, M1
and M4 larger) cost 8.9 degrees at ff with the passives high (the mirror pole), and a
tail of W/L 20 only moved margin between the two worst crossings.

## 19. The follower's headroom at 0.54 V (finding F2)

Every follower device should keep |VDS| of at least 4 kT/q over the 300 mVpp swing. At
ss 0 C in the 20 kHz range S follows the input by 0.22 V/V (67 mV over the swing) and H
tops out at 0.33 V; the gate line VG sits on its floor with its sink in triode (30 mV), and
the tail and M1 keep 76 and 77 mV against 94. Three attempts did not close it: a denser
gate-line replica gives the tail room at tt and ff but pulls VG's floor down at ss (THD
0.95 % there); a replica whose well is on Y would let VG follow the input, but its source
junction is forward-biased by 0.48 V at ff 70 C; pair fingers under 7 um (a bin with |Vth|
30 mV lower) or a W/L 120 pair lower S by 17 to 50 mV and starve M1 (THD 1.67 %, band-pass
centre 11.7 kHz). The supply of 0.54 V would have to carry the tail, the pair, the swing and
H with 4 kT/q each, which needs H about 45 mV lower (a denser X-stage NMOS and loads) and a
pair of much higher W/L together. THD there fell from 0.83 to 0.38 % with the new bias and
X stage; the rows follower_vds_2k and follower_vds_20k stay missed and listed.

Which device limits the row (finding G8; thd bench, extracted core, IBIAS 5 nA, after
note 34). In the 2 kHz range the least |VDS| is at ff 70 C: the gate-line replica XMR,
76.6 mV (2.59 kT/q), with the load XM4 at 78.3 mV and XM3 at 91.9 mV beside it. XMR and
XM3 are diode-connected: their VDS equals their VGS, so 2.6 kT/q costs XMR's copy only
about 7 % of current (1 - exp(-VDS/UT)) and carries no signal swing; the first device on
the signal path is XM4, at 2.66 kT/q. At tt and ss the follower tail XMT limits (81 and
67 mV). In the 20 kHz range the least is at ss 0 C: the gate-line sink XMRS, 32.5 mV
(1.38 kT/q), a current source on NBIAS, not a diode, in triode because VG sits near its
floor; the tail XMT follows at 48.9 mV and M1 at 89 mV. At tt and ff the tail limits (63
and 76 mV), lower than before note 34 because it now carries twice the current in that
range. Of the follower's devices only XMR (the gate line) and XM3 (the load mirror's
input) are diode-connected.

## 20. Loop margin under 50 degrees at the crossings

On the drawn core the 20 kHz range gave 48.2 degrees at ss 0 C, 0.54 V with the passives
low and 49.6 at ff 70 C, 0.66 V with them high. At ss with low passives the loop's gain set
the crossing: it fell through 1 at 40 to 46 kHz, where C2 and the Z inner loop cost 32 and
20 degrees. The X stage's gain there is the PMOS side's current times the replica ratio,
not I_Q. At ff with high passives the crossing reaches 125 kHz and the lag of the X
stage's PMOS path (nodes K and GP) caps the margin. Fix: the replica is a quarter of MN in
the 2 kHz range and an eighth in the 20 kHz range. The worst crossing margin became 50.3
degrees in the 20 kHz range and 66.0 in the 2 kHz range; the lead network of note 21 then
raised the 20 kHz range to 53.3.

A gate switch that took the idle 2 kHz fingers' gates off H in the 20 kHz range was tried
first: it raised that margin from 45 to 57 degrees, but its gate on SLOW carries supply
ripple, and its capacitance coupled it into H: supply rejection at tt in the 2 kHz range
fell from 42.6 to 32.0 dB. It was removed.

## 21. The margin to pay for matching: a lead network at H

The pair and load area that the offset needs (note 18) costs about 13 degrees of margin
in the 20 kHz range, which the loop did not have (53 degrees at ff, 50 at the worst
crossing). A three-port measurement at XF, X and P on the extraction, which rebuilt the
bench's margin to 0.01 degree, split the phase at the crossing into its parts and showed
that trimming node capacitances only traded ss with low passives against ff with high
ones. But 73 % of H's capacitance was the gates of the NMOS fingers that work only in
the 2 kHz range (XMNB, XMNRB and the Z copy's XMNZB). Fix: those gates hang on a net GI
that reaches H through RZ, 32 strips of res_xhigh_po 0.35 by 15.5 um (about 3.6 MOhm at
tt), which turns their capacitance into a lead network, a zero near 100 kHz and a pole near
400 kHz. RZ carries no DC, so the operating point and the supply current do not move. A
drawn cell's sizes cannot carry {rtc}, so the strips have plain lengths and the poly's
temperature coefficient is missing from RZ in simulation; with it restored, the two worst
crossings gained margin (60.4 and 66.5 against 59.5 and 63.6 degrees on a trial core).
The margin is now at least 53.1 degrees at every corner and crossing.

## 22. Supply rejection over the samples from the X stage's PMOS fingers

psr_mc_20k stayed near 30 dB after the offset sigma fell by a third, and sample by sample
the rejection tracked the follower's offset only weakly. A perturbation scan at tt in the
20 kHz range showed that it tracked the X stage's PMOS path: +2.9 % on MPZ gave −1.75 dB
and +2.9 % on MNZA +1.8 dB. MP, MPD and MPZ were fingers of 0.5/1 um, with 15 mV of
threshold sigma a finger, so the mismatch of MP and its Z copy carried supply ripple into
Z. Fix: fingers of 1/2 um at the same W/L. The worst of the 30 samples is 37.6 and
32.9 dB. A 1 pF capacitor from VG to VSS, which gained 3.7 dB at a cost of 3 degrees of
margin, was tried first and removed once the fingers were fixed.

## 23. A false state in the transient benches (watch item)

In about one of 800 mismatch runs of the offset bench on the final core (seed 2, 20 kHz
range, sample 89) ngspice fell during the 100 us supply ramp into a state with V(VOUT) =
16.8 V, V(X) = −0.86 V and H = GI = −0.31 V, which no part can reach from a 0.66 V supply.
It appears only under ngspice's hsa compatibility mode, which signoff sets, and in a
trial sample it went away with ideal resistors in place of the RZ strips. The 30-sample
draws of the offset, supply rejection and start-up rows are clean. Not fixed: a bench-side
guide (a .nodeset or a smaller step during the ramp) is the next step if it appears in a
row's draw. It appeared again on the present core in `signoff sim signoff/lubfilter.toml
startup --corner ss_0C_0v54 --at rng=1` (2026-12-25): sample 13 of that corner's 30
fixed-seed draws jumped at about 180 us, after the ramp, to V(VOUT) = 14.8 V,
V(X) = −0.86 V and V(P) = 1.68 V, and tools/measure.py's guards refused the sample. No
row draws samples at ss yet: a watch item for the sampled rows at ss (signoff/pending,
psr-samples-ss).

## 24. Q above 1.2 in the 20 kHz range (finding F10)

Q read from the band-pass −3 dB bandwidth was 1.05 to 1.33 on the schematic and 1.03 to
1.23 on the first extraction, against the specification's Q = 1 (rows q_2k and q_20k,
0.85 to 1.2). With the Z output a copy of the X stage, Q = 1/(2 − αβ), and full copies
set αβ near 1.2. Fix: each Z copy is 7/8 of its X-stage device, finger for finger, so
that the copies also match in the kit's width bins; the copy of the 2 kHz-only NMOS
fingers is 15 of 16, because a smaller copy raises the 2 kHz centre at ss with the
passives low (2613 Hz with 13 fingers against 2600 at most). Q is now 1.00 to 1.04 and
1.05 to 1.18 over the corners, and the larger pair and loads of note 18 moved it up by
about 0.1 at ff in the 20 kHz range, where it is closest to its limit.

## 25. The model's supply rejection 19 dB off

The first fit of the model took the supply's effect on X and on P's current as two real
numbers read at f_nom/2, where the coupling is mostly through capacitance. The model then
rejected the supply by 23 dB flat from 50 Hz up, against 41.6 dB at f_nom/2 and rising
20 dB a decade below it on the transistors (bench model, tt_27C_0v60, 2 kHz range,
psr_err_db −19.3). In the filter no DC current leaves X, so the Z copy carries none of
the supply's X current into P, and P's own supply current, the fixture's Z current less
the copy of its X current, is 0.7 nS at 1 Hz against 35 nS read at f_nom/2. Fix: both
paths are fitted as a + s b from 1 Hz to f_nom, from the fixture's X current as measured.
The model's supply rejection is now within 0.52 dB of the transistors' at every corner
and range (make sweeps, model bench runs).

## 26. The model's 20 kHz centre 4 % high and Q 6 % off

The follower loop was first fitted as two poles. In the 20 kHz range the fit left 10 %
rms error, because the X port's resistance rises with frequency there (100 kOhm at 1 kHz,
212 kOhm at 30 kHz, tt), which two poles cannot give. The model's centre was 4.2 % high
and Q 5.7 % off (bench model, tt_27C_0v60, 20 kHz range). Fix: the loop gain has a zero,
A(s) = a0 (1 + s tauz) / ((1 + s tau1)(1 + s tau2)). The centre error fell to 2.4 % and
Q's to 0.4 %. In that range a0 settles on its upper bound, 1e5, with ro growing with it,
because only their ratio, R_X, is defined by the port; the bound does not move R_X. The
first, unbounded fit also overflowed, and numpy's warnings, which echo the source line
(yxx = ...), reached signoff as figures yxx and error with no value. The fit now runs
inside bounds on every parameter and prints no warning.

## 27. The model's THD three times too low

With X's transfer and P's current fitted as ninth-degree polynomials over the whole
supply, the model gave 0.059 % THD at tt against 0.154 % on the transistors (300 mVpp,
2 kHz range), and 0.017 % against 0.062 % in the 20 kHz range. Two causes were found. P's
current is a few picoamperes at mid-supply and several nanoamperes at the rails, where
the pair's junctions conduct; a polynomial rings across the middle and adds harmonics of
its own. And the follower's distortion in the filter comes mostly from its X port under
load: 10 nA of capacitor current at the tone flows through R_X, which varies by ±15 % over
the swing in the 2 kHz range and by more at ss in the 20 kHz range, and X's voltage bends
with its current. Fix: P's current is a cubic plus one exponential towards each rail; R_X
and L_X scale with a sixth-degree function of V(P) read from two conveyors with ±5 nA
into X; X moves by a square and a cube of its current. The model's THD at 300 and
400 mVpp is now within 30 % of the transistors' at tt and ff in both ranges and at ss in
the 2 kHz range; at ss in the 20 kHz range it is 0.68 % against 1.14 % at 400 mVpp, so the
amplitude at 1 % THD that the model gives there is too high (make sweeps).

## 28. The loaded X fixture without a DC path

The fixture that sweeps a current into X with Y and Z on VCM failed at ss in the 20 kHz
range (singular matrix, gmin stepping failed): with X on a current source alone, that
conveyor's X port has no other DC path. Fix: X rests on 1 GOhm to VCM, which takes 20 pA
at the ends of the ±20 nA sweep. Under signoff's ngspice settings (HSPICE compatibility)
every point of these sweeps needs gmin stepping, and the first loaded sweeps, at 2.5 mV
and 0.5 nA steps, ran for more than seven minutes at tt; they now take 20 mV and 4 nA
steps, and a whole model bench run takes about two minutes.

## 29. A planted fault in a drawn cell

The filter's rows are judged on the extraction of the drawn core, so a planted fault in a
cell of lub_ccii must change the drawing too: a patch to cells/lub_zmirror.spice alone
would leave the extraction, and every row, as they were. The fault that draws the Z copy
of the X stage's NMOS with the replica's one finger edits both the cell and
layout/core.py's row table and names its build (now `make extracted`, which redraws the
layout and rewrites its extraction with {rtc}, note 33); Q in the 20 kHz range then fell
to 0.67 to 0.73 against 0.85 at least (`signoff run signoff/lubfilter.toml --only faults`,
2026-12-24), and falls to 0.57 to 0.60 on the core of note 34 (bp bench on a patched
copy). After reverting such a patch by hand, run `make extracted` again before any bench.

## 30. The model's output 0.4 mV below X at DC

Read at the operating point, the model's band-pass bench put VOUT 0.4 mV below X at ss in
the 20 kHz range, where the transistors' VOUT sits within 3 µV of X (bench model,
ss_0C_0v54, 20 kHz range). The leak of N and P to VSS had been taken as the mean real part
of the passive network's admittance over 0.1 to 4 f_nom, 0.54 nS, which is mostly the
resistors' distributed capacitance acting at the upper frequencies; the leak itself is
4 pS. Fix: the leak is the real part at the sweep's lowest frequency. VP, VX and VOUT of
the model now match the transistors' within 0.02 mV, and its low-pass gain error fell from
0.18 to 0.009 dB at most over the corners (make sweeps, model bench runs).

## 31. The 2 kHz centre 0.8 % inside its limit at one crossing (finding G5)

At IBIAS 5 nA the 2 kHz range's band-pass centre spanned 1492 Hz (ff 70 C, 0.66 V, passives
high) to 2578 Hz (ss 0 C, 0.54 V, passives low) against 1400 to 2600 Hz: 6.6 % inside the
lower limit but 0.8 % inside the upper one, because the banks had been sized for a 2 kHz
pole of exactly a tenth of the 20 kHz pole, while the X port (about 15 % of R in that
range, note on the X port below) and the corners do not spread symmetrically about it.
Fix: each bank's twenty MIM units grew from 29.46 to 29.95 um a side (3.4 % more area, the
2 kHz total 10.2 times the 20 kHz one), which moves only the 2 kHz range. The span is now
1449 to 2506 Hz, 3.5 % and 3.6 % inside the limits (bp bench at the six crossings,
extracted core). A first step to 30.4 um moved the centre by 5.3 % instead of the 2.8 %
that the bank's share of C predicted and put ff with high passives at 1411 Hz, 0.8 %
inside the lower limit: the centre moves faster than the capacitance because the X port's
phase changes with it.

## 32. Python packages refused on a fresh machine (finding G6)

`make test` installed requirements.txt with the python3 on PATH. A fresh Debian or Ubuntu
machine has only the system's python3, which its distribution marks externally managed, so
pip refused the install and .ci/run exited 2. Fix: the Makefile makes a virtual environment
build/venv with `python3 -m venv`, installs the packages there, and puts build/venv/bin
first on PATH, so that the sign-off's post commands (`python3 tools/measure.py ...`) run in
it too; .ci/run installs python3-venv where ensurepip is missing.

## 33. The core's extraction without {rtc}, and two ways the rewrite failed (finding P2)

Magic writes the RZ strips with plain lengths, and ngspice drops res_xhigh_po's
temperature coefficient, so the drawn RZ sat at its 27 C value at every corner (note 21).
tools/rtc_extract.py writes signoff's extraction with every res_xhigh_po length as l times
{rtc}, and each configuration signs lub_ccii off on it (the `extracted` key). Two first
cuts failed. With the key set, `signoff extract` hands back the named file instead of
Magic's netlist, so the script read its own output; it now extracts from a copy of the
configuration without the key (build/rtc/). And signoff could not size {15.5*rtc} for its
match against the schematic, which has plain lengths: the netlist now sets `.param rtc=1`
ahead of the subcircuit, and each corner's rtc, written after the deck, is the one
ngspice uses. With {rtc} back, the margin in the 20 kHz range at ff 70 C, 0.66 V with the
passives high went from 53.1 to 55.6 degrees at 5 nA on the former core (RZ of 15.5 um
strips; loop bench, crossings). On the present core (note 34), whose RZ is 2.6 times
shorter, the margin at the worst crossings at 5 nA, on the plain extraction and then on
the rewritten one, is 58.1 and 58.1 degrees at ss 0 C, 0.54 V with the passives low in the
2 kHz range, 62.1 and 62.8 there in the 20 kHz range, 55.1 and 55.0 at ff 70 C, 0.66 V
with the passives high, and 61.1 and 59.9 at ff 70 C, 0.54 V with them low (20 kHz range;
`signoff sim` of the loop bench on the configuration with and without the `extracted`
key).

## 34. Margin, Q and noise lost at the ends of the bias range (findings G2, G3, G4)

With IBIAS 4 to 6 nA instead of 5 nA exactly, the 20 kHz range failed at the ends: at
4 nA the loop margin was 49.3 degrees at ff 70 C, Q 1.35 there and 1.23 at tt, and the
noise 325 µVrms at ff; at the crossings the margin was 40.6 degrees at ss 0 C, 0.54 V with
the passives low (4 nA) and 42.4 at ff 70 C, 0.66 V with them high (6 nA), and at 5 nA Q
was 1.278 and 1.219 at two crossings (loop and bp benches, extracted core). The loop's
crossing moved about as IBIAS^2.5 (34 to 189 kHz): at low crossings the passive poles
cost the phase, at high ones the X stage's PMOS path (note 20), while the lead network RZ
stayed fixed. The X port at 20 kHz, which adds to R2 and lifts Q, rose as 1/IBIAS^2.

Fix, in the 20 kHz range only, where the supply current was 234 nA of 800: the PBIAS
line's RANGE-switched sinks are eighteen units instead of nine (19 times the 2 kHz
line), so the follower's tail carries about 200 nA; the tail (W/L 32) and the PBIAS
transistor (two units) both doubled, so that its density and PBIAS's level did not move;
the NBIAS line doubled with it and its diode is doubled in that range by two switched
units, so the gate-line sink keeps its former current. The higher loop gain put the
crossing above the passive poles at 4 nA, so the lead network was shortened to 32 strips
of 6 um (about 1.4 MOhm), and the replica's fixed finger is halved (a sixteenth of MN in
that range) to take the PMOS path's gain down at the highest crossing. The X port fell to
0.6 of its former value, which raised the 20 kHz centre: the base capacitors grew by 4.7 %
of their area. Now, at 4, 5 and 6 nA at the three corners, both ranges: margin 57.2 degrees
at least, Q 0.94 to 1.10, noise 240 µVrms at most (ff, 20 kHz range, 4 nA) and THD 0.44 %
at most; at the crossings at 5 nA, Q 0.94 to 1.16 and margin 55.0 degrees at least (bp,
loop, noise and thd benches, extracted core with {rtc}). The supply current at tt and 5 nA
is 391 nA in the 20 kHz range (limit 800) and unchanged, 66.3 nA, in the 2 kHz range.
The supply rejection in the 20 kHz range rose from 35.8 / 35.7 / 37.1 dB to 38.0 / 44.0 /
39.0 dB at tt / ss / ff, and the 2 kHz range's stayed within 0.4 dB (psr bench, rows
psr_*_stretch).

Three trials on the way, each on the extracted core: doubling only the sinks (the tail at
W/L 16) put PBIAS 0.04 V above VSS at ss 0 C, 0.54 V, where the sinks fell into triode and
the supply reached the tail through them (supply rejection 26 dB); the gate-line sink at
3/16 of the doubled NBIAS pulled VG down at ss 70 C and cost 3 dB of supply rejection; and
the first cut with the former base capacitors put the 20 kHz centre at ff 70 C, 6 nA at
25.9 kHz against 26. A lead element that tracks the bias (a native NMOS channel at
VDS = 0 whose gate line follows a replica of H) was worked out in a parallel trial copy; it
was not taken: on the extraction it left Q at 4 nA in the 20 kHz range at 1.21 (tt) and
1.30 (ff), cost about 2 degrees in the 2 kHz range, raised the rate of the false state of
note 23 in operating-point searches until two lvt clamps were added, and brings
thick-oxide native devices into the core. A further trial that removed the 20 kHz
replica altogether (class A there) gained about 5 degrees at every crossing (53.3 at ff
70 C, 0.66 V, passives high, 6 nA) but widened the sampled supply rejection: its worst of
100 samples at tt in the 20 kHz range fell from 31.1 to 29.7 dB, since the output NMOS and
its Z copy then carry all of X's supply current; the replica of a sixteenth was kept. At the crossings at 4 and 6 nA, which no
row judges, the margin still falls to 47.2 degrees at ss 0 C, 0.54 V with the passives
low in the 2 kHz range (4 nA) and 49.8 degrees at ff 70 C, 0.66 V with them high in the
20 kHz range (6 nA) (`signoff sim signoff/crossings.toml loop --at ibias=...`, extracted
core with {rtc}): a watch item for a chip whose reference sits at an end of its range
and at a crossing together.

## Open

- The conveyor's X-port impedance at f_nom is 186 to 361 kOhm over the corners at 5 nA
  (loop bench, extracted core), about 0.09 to 0.18 R, because the loop gain at f_nom is
  only 4 to 10. It adds to R2 and is folded into the centring. Its bound from the
  conveyor's own capacitance at X, C_X/(0.84 C2) of R, is about 16 % of R in the 20 kHz
  range (datasheet, "Over the bias range"). The loop bench reads it on a second conveyor
  with Y and Z held, since a current injected at X inside the filter is copied back into P
  by the Z output.
- At the crossings at the ends of the bias range, which no row judges, the margin falls
  to 47.2 and 49.8 degrees (note 34): a watch item.
- A load on VOUT adds to C2: with 1 pF the 20 kHz centre at ss is 13.48 kHz, under its
  14 kHz limit (0.5 pF: 14.20 kHz; datasheet, "Load on VOUT"); a buffered output is later
  work.
- The follower's headroom rows (note 19) and the stretch rows for 40 dB supply rejection
  are missed and listed on signoff/pending.
- The model's THD at ss in the 20 kHz range is 0.42 % against the transistors' 0.61 % at
  400 mVpp on the present core (0.68 against 1.14 % on the former one, note 27; `make
  sweeps` of 2026-12-25), so the dynamic range it gives there is optimistic.
