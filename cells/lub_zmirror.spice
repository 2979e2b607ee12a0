* ----------------------------------------------------------------------------
* lub_zmirror.spice  Z current repetition of both X-stage halves
* ----------------------------------------------------------------------------
* Each copy is 7/8 of its X-stage device, finger for finger, on the same gates, and
* Z = P sits at X's DC, so V_DS matches. With full copies the band-pass Q,
* 1/(2 - alpha*beta), was 1.03 to 1.23 on the extracted core; at 7/8 (and 15/16 of
* MNB) it is 1.00 to 1.04 in the 2 kHz range and 1.05 to 1.18 in the 20 kHz range at
* tt, ss and ff.
.subckt lub_zmirror VDD VSS GP GN GI Z SLOW

* copy of MP: seven of its eight fingers, 1/2 like MP's for matching (see lub_xstage)
XMPZ1   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ2   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ3   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ4   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ5   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ6   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ7   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of MNA: seven of its eight fingers
XMNZA1  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA2  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA3  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA4  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA5  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA6  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XMNZA7  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.35 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
* copy of MNB: fifteen of its sixteen fingers, on GI like MNB, and its range switch. A
* larger copy lowers the 2 kHz centre, which reaches 2578 Hz at ss_0C_0v54_plow
XMNZB   ZB GI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=172.125 l=0.35 ad=49.9179 as=49.9179 pd=344.85 ps=344.85
XMSZ    Z SLOW ZB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends lub_zmirror
