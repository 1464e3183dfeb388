* Stillo offset bench
* ==========================================================================
* offset.sp    Comparator trip points, boosted and at the window bias
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

.param vcm=0.6 first=16m cy=62.5n

Vdda  vdda 0 {vdd}
Ven   en   0 {vdd}

* bias levels
* Twelve boosted decisions, one cycle that moves nothing while the bias
* settles from the hand-over, then nine decisions at the window bias.
* The first window decision comes 94 ns after wbias rises, as the
* window-low test of a delta conversion does.
Vboost boost 0 PWL(0 {vdd} {12*cy} {vdd} {12*cy+1n} 0)
Vwbias wbias 0 PWL(0 0 {12*cy} 0 {12*cy+1n} {vdd})

* clock and strobe as in the converter
Vclk  clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50
Vstb  strobe 0 PULSE(0 {vdd} 31.75n 1n 1n 29.25n 62.5n)

* search
* Between the decision and the next rising clk edge, the input moves against
* the held result by a step that halves every cycle, so the input at each
* strobe is a binary search for the trip point. The input is still during
* equalization and the decision window. The first step is about 9 mV, so
* the search covers 18 mV either side, and twelve decisions end on a bracket
* of about 9 uV, a tenth of the comparator's noise. The second search starts
* from the first one's trip point with an eighth of the step, which covers
* 2.2 mV either side, several times the largest difference of the two trip
* points, and ends on a bracket of about 4 uV after nine decisions.
Vupd  upd 0 PULSE(0 1 45n 1n 1n 12n 62.5n)
Bstep 0 dv I = 1p*{first}/13n*exp(-0.693147*(time - {13*cy}*u(time - {13*cy}))/62.5n)
+ *v(upd)*(1 - u(time - {12*cy})*u({13*cy} - time))*(1 - 0.875*u(time - {13*cy}))
+ *(1 - 2*u(v(q) - {vdd/2}))
Cdv   dv 0 1p
Rdv   dv 0 1g

* inputs: top plate and its hold capacitor
Btop  top_src 0 V = {vcm} + v(dv)
Rtop  top_src top 100
Ctop  top 0 5.7p
Vref  ref 0 {vcm}

Xbias vdda 0 en nbias bias
Xcmp  vdda 0 top ref nbias boost wbias en clk strobe q comparator
Cq    q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top) v(ref) v(strobe) v(q)
tran 0.4n 1.375u
wrdata offset.txt v(top) v(ref) v(strobe) v(q)
.endc
.end
