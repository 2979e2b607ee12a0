* ----------------------------------------------------------------------------
* lubfilter.spice  0.6 V CCII biquad, top level
* ----------------------------------------------------------------------------
* P = Y = Z, XF = X, N = VOUT.
.subckt lubfilter VDD VSS IBIAS RANGE VLP VBP VHP VOUT
XB     VDD VSS IBIAS RANGE NBIAS PBIAS NBIASQ PBIASQ SLOW lub_bias
XC     VDD VSS P X X P NBIAS PBIAS NBIASQ PBIASQ SLOW lub_ccii
XR     P X VOUT VLP VBP VHP SLOW VSS lub_rc
.ends lubfilter
