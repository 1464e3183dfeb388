* ==========================================================================
* comparator.sp    Pre-amplifier and latch, q high when inp > inm
* ==========================================================================
* Needs preamp and latch before it.
.subckt comparator vdda vss inp inm nbias boost wbias en clk strobe q
Xpre   vdda vss inp inm outp outm nbias boost wbias en clk preamp
Xlatch vdda vss outp outm strobe q latch
Cw1 outp vss 2f
Cw2 outm vss 2f
.ends comparator
