* ----------------------------------------------------------------------------
* lub_zmirror.spice  Z current repetition of both X-stage halves
* ----------------------------------------------------------------------------
.subckt lub_zmirror VDD VSS GP GN Z SLOW

* copies of MP and MN
* same size and gates as the X stage, and Z = P sits at X's DC, so V_DS matches
XMPZ   Z GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNZA  Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20.4 l=0.35 ad=5.916 as=5.916 pd=41.38 ps=41.38
XMNZB  ZB GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=183.6 l=0.35 ad=53.24 as=53.24 pd=367.8 ps=367.8
XMSZ   Z SLOW ZB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends lub_zmirror
