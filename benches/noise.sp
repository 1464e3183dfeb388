* Stillo noise bench
* ==========================================================================
* noise.sp    Comparator input noise, boosted, at the decision common mode
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

.param vcm=0.6 vtest=1m

* estimate
* ngspice has no periodic noise analysis, so the figure is an estimate. The
* pre-amplifier's output noise from .noise is integrated from 1 kHz and
* referred to the input by the integrated gain that the transient gives at
* the strobe, because the pre-amplifier settles well inside its window. The
* latch is bounded at 2 mV rms at its input, which is 4kT/(gm t) with
* gm = 100 uS and t = 40 ps, both cautious for its input pair, and is divided
* by the same gain. The kit's rppd gives 4kTR in .noise, so the bias
* resistor's noise is included.

Vdda  vdda 0 {vdd}
Ven   en   0 {vdd}
Vboost boost 0 {vdd}

* clock and strobe
* Both are low at the operating point, so the equalizer is off and the latch
* is in reset for .noise. The transient then runs two cycles.
Vclk  clk_src 0 PULSE(0 {vdd} 20n 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50
Vstb  strobe 0 PULSE(0 {vdd} 51.75n 1n 1n 29.25n 62.5n)

* inputs at the decision common mode
* Vin carries the .noise input and, in the transient, a 1 mV step for the
* integrated gain.
Vcm   cm  0 {vcm}
Vin   inp cm DC 0 AC 1 PWL(0 0 5n 0 6n {vtest})

Xbias vdda 0 en nbias bias
Xcmp  vdda 0 inp cm nbias boost en clk strobe q comparator
Cq    q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xcmp.outp,xcmp.outm) vin dec 20 1k 100g
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
save v(xcmp.outp) v(xcmp.outm) v(xcmp.xpre.eq) v(strobe)
tran 0.05n 125n
wrdata noise_window.txt v(xcmp.outp) v(xcmp.outm) v(xcmp.xpre.eq) v(strobe)
.endc
.end
