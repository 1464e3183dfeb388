* Stillo sampling pedestal block run for the model
* ==========================================================================
* pedestal.sp    Held top minus ref at boosted and window decisions
* ==========================================================================
.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

* timing
* Edges of the controller's outputs start lag after the clock source's
* edge, as in the converter: the clock's mid-swing, the input bridge and
* the controller's delay (0.5, 0.02 and 0.15 ns). They take 200 ps.
.param T = 62.5n
.param lag = 0.67n
.param fall = {T/2 - 0.75n + lag}
.param edge = 0.2n
.param boost_on = {2*T + lag}
.param open = {2*T + fall}
.param hold = {3*T + lag}
.param decide = {3*T + fall}
.csparam t_boost = {boost_on}
.csparam t_hold = {hold}
.csparam t_decide = {decide}

* The direct operating point fails, at ss_cold even in 1000 iterations, and
* gmin stepping finds it. noopiter goes to gmin stepping at once, which saves
* about a second of failed iterations in each analysis.
.option itl1=1000 noopiter

* The beta multiplier also solves with no current, so the operating point
* starts from the biased state.
.nodeset v(nbias)=0.3 v(xbias.ncore)=0.4 v(xbias.shift)=0.7 v(xbias.pgate)=0.6
+ v(nbias_w)=0.3 v(xbiasw.ncore)=0.4 v(xbiasw.shift)=0.7 v(xbiasw.pgate)=0.6

Vdd  vdda 0 {vdd}
Vref vref 0 {vref}
Ven  en   0 {vdd}

* clock, 16 MHz through 50 Ohm
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_src clk 50

* controls of the first decision from its first tracking cycle
* Tracking with the trickle bias, as after the previous code. Boost (full
* search) or wbias (delta conversion) rises at cycle 2, the top plate opens
* at 2.5, sample falls and b9 rises at 3, and the first strobe comes at
* 3.5. The kept MSBs of the delta conversion are 10000, so its window-low
* decision sees the same DAC as the full search's first one, and boost only
* rises at cycle 5, after the deck ends.
Vsample  sample  0 PWL(0 {vdd} {hold} {vdd} {hold + edge} 0)
Vrst     rst_top 0 PWL(0 {vdd} {open} {vdd} {open + edge} 0)
Vboost   boost   0 PWL(0 0 {boost_on} 0 {boost_on + edge} {vdd})
Vwbias   wbias   0 PWL(0 0 {boost_on} 0 {boost_on + edge} {vdd})
Vb9      b9      0 PWL(0 0 {hold} 0 {hold + edge} {vdd})
Vstrobe  strobe  0 PWL(0 0 {decide} 0 {decide + edge} {vdd})
Vwin win 0 0
Vb8  b8  0 0
Vb7  b7  0 0
Vb6  b6  0 0
Vb5  b5  0 0
Vb4  b4  0 0
Vb3  b3  0 0
Vb2  b2  0 0
Vb1  b1  0 0
Vb0  b0  0 0

* input through 1 kOhm, mid-scale
Vin  vin_src 0 0.45
Rin  vin_src vin   1k
Rinw vin_src vin_w 1k

* wire loads of the top level
Cw_top    top   0 5f
Cw_ref    ref   0 5f
Cw_cmp    q     0 3f
Cw_topw   top_w 0 5f
Cw_refw   ref_w 0 5f
Cw_cmpw   q_w   0 3f

* full search, boosted
Xsw    vdda 0 sample vin vs sample_switch
Xdac   vdda 0 vref vs top ref en sample rst_top win b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Xbias  vdda 0 en nbias bias
Xcmp   vdda 0 top ref nbias boost 0 en clk strobe q comparator

* delta conversion, window bias
Xsww   vdda 0 sample vin_w vs_w sample_switch
Xdacw  vdda 0 vref vs_w top_w ref_w en sample rst_top win b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Xbiasw vdda 0 en nbias_w bias
Xcmpw  vdda 0 top_w ref_w nbias_w 0 wbias en clk strobe q_w comparator

.control
set num_threads=1
save v(top) v(ref) v(vs) v(nbias) v(top_w) v(ref_w) v(vs_w) v(nbias_w)
let stop = t_decide + 2n
tran 1n $&stop
meas tran nbias_low find v(nbias) at=$&t_boost
meas tran vs_held find v(vs) at=$&t_hold
meas tran top_first find v(top) at=$&t_decide
meas tran ref_first find v(ref) at=$&t_decide
meas tran nbias_low_w find v(nbias_w) at=$&t_boost
meas tran vs_held_w find v(vs_w) at=$&t_hold
meas tran top_window find v(top_w) at=$&t_decide
meas tran ref_window find v(ref_w) at=$&t_decide
let held = top_first - ref_first
let held_w = top_window - ref_window
echo "# pedestal block run" > pedestal.txt
echo "nbias $&nbias_low" >> pedestal.txt
echo "vs_held $&vs_held" >> pedestal.txt
echo "top_held $&held" >> pedestal.txt
echo "nbias_window $&nbias_low_w" >> pedestal.txt
echo "vs_held_window $&vs_held_w" >> pedestal.txt
echo "top_held_window $&held_w" >> pedestal.txt
.endc
.end
