* Stillo sampling pedestal block run for the model
* ==========================================================================
* pedestal.sp    Held top minus ref at the first decision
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

Vdd  vdda 0 {vdd}
Vref vref 0 {vref}
Ven  en   0 {vdd}

* clock, 16 MHz through 50 Ohm
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_src clk 50

* controls of a full conversion from its first tracking cycle
* Tracking with the low bias, as after the previous code. Boost rises at
* cycle 2, the top plate opens at 2.5, sample falls and b9 rises at 3, and
* the first strobe comes at 3.5.
Vsample  sample  0 PWL(0 {vdd} {hold} {vdd} {hold + edge} 0)
Vrst     rst_top 0 PWL(0 {vdd} {open} {vdd} {open + edge} 0)
Vboost   boost   0 PWL(0 0 {boost_on} 0 {boost_on + edge} {vdd})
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
Rin  vin_src vin 1k

* wire loads of the top level
Cw_sample sample  0 10f
Cw_rst    rst_top 0 10f
Cw_strobe strobe  0 8f
Cw_boost  boost   0 5f
Cw_b9     b9      0 6f
Cw_top    top     0 5f
Cw_ref    ref     0 5f
Cw_cmp    q       0 3f

* blocks
Xsw   vdda 0 sample vin vs sample_switch
Xdac  vdda 0 vref vs top ref en sample rst_top win b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Xbias vdda 0 en nbias bias
Xcmp  vdda 0 top ref nbias boost en clk strobe q comparator

.control
set num_threads=1
save v(top) v(ref) v(vs) v(nbias)
let stop = t_decide + 2n
tran 1n $&stop
meas tran nbias_low find v(nbias) at=$&t_boost
meas tran vs_held find v(vs) at=$&t_hold
meas tran top_first find v(top) at=$&t_decide
meas tran ref_first find v(ref) at=$&t_decide
let held = top_first - ref_first
echo "# pedestal block run" > pedestal.txt
echo "nbias $&nbias_low" >> pedestal.txt
echo "vs_held $&vs_held" >> pedestal.txt
echo "top_held $&held" >> pedestal.txt
.endc
.end
