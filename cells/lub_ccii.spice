* ----------------------------------------------------------------------------
* lub_ccii.spice  bulk-driven class-AB CCII+ core
* ----------------------------------------------------------------------------
* XF is M2's body, a port of its own so that the loop can be broken at it;
* lubfilter ties it to X. GN is H: the NMOS halves are driven directly. SLOW (high in
* the 2 kHz range) widens the NMOS halves so that H tracks the follower's load diode.
* GI: gates of the 2 kHz-only NMOS fingers, reached from H through lub_xstage's RZ.
.subckt lub_ccii VDD VSS Y X XF Z NBIAS PBIAS NBIASQ PBIASQ SLOW
XF     VDD VSS Y XF H NBIAS PBIAS lub_follower
XX     VDD VSS H X GP H GI NBIASQ PBIASQ SLOW lub_xstage
XZ     VDD VSS GP H GI Z SLOW lub_zmirror
.ends lub_ccii
