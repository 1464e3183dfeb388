* Stillo noise bench
* ==========================================================================
* noise.sp    Comparator input noise, boosted and at the window bias
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

.param vcm=0.6 vtest=1m latch_test=5m

* estimate
* ngspice has no periodic noise analysis, so the figure is an estimate made
* of two terms added in power, each referred to the comparator input.
*
* Pre-amplifier. Its output noise from .noise is integrated from 1 kHz and
* divided by the integrated gain that the transient gives at the strobe,
* because the pre-amplifier settles well inside its window. The kit's rppd
* gives 4kTR in .noise, so the bias resistor's noise is included.
*
* Latch. A second latch (Xln) is held at its state at the strobe edge:
* strobe high, both inputs at the pre-amplifier's output common mode from
* the operating point of this run, and xm, xp, lm and lp held near vdda
* through noiseless 1 kOhm resistors, so that its input pair is on and
* saturated and its regenerative pairs are off, as when integration begins.
* Its input-referred density from .noise is integrated from 1 kHz through
* the sinc^2 response of a boxcar of length T, whose noise bandwidth is
* 1/(2T), and divided by the same integrated gain. T is taken from the
* transient of a free-running third latch (Xlat). It opens when the mean of
* xm and xp has fallen 50 mV below vdda, once the tail conducts, and closes
* when the mean of lm and lp has fallen 0.2 V, which is under the PMOS
* threshold at every corner, so regeneration has not yet taken over from
* the input pair. The input pair's gm falls as xm and xp drop during
* integration, which the estimate leaves out.
*
* Window bias. A second comparator (Xcmpw) has wbias high and boost low,
* and its estimate is made in the same way from its own .noise run and
* integrated gain. Its latch term takes the held latch of the boosted
* level, whose input noise changes little with the few tens of mV between
* the two output levels.

Vdda  vdda 0 {vdd}
Ven   en   0 {vdd}
Vboost boost 0 {vdd}
Vwbias wbias 0 {vdd}

* clock and strobe
* Both are low at the operating point, so the equalizer is off and the
* comparator's latch is in reset for .noise. The transient then runs two
* cycles.
Vclk  clk_src 0 PULSE(0 {vdd} 20n 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50
Vstb  strobe 0 PULSE(0 {vdd} 51.75n 1n 1n 29.25n 62.5n)

* inputs at the decision common mode
* Vin carries the .noise input and, in the transient, a 1 mV step for the
* integrated gain.
Vcm   cm  0 {vcm}
Vin   inp cm DC 0 AC 1 PWL(0 0 5n 0 6n {vtest})

Xbias vdda 0 en nbias bias
Xcmp  vdda 0 inp cm nbias boost 0 en clk strobe q comparator
Cq    q 0 5f
Xcmpw vdda 0 inp cm nbias 0 wbias en clk strobe qw comparator
Cqw   qw 0 5f

* latch at the strobe edge
* Xln's strobe is held high. Vlcm is set to the pre-amplifier's output
* common mode before .noise. The inputs have no source resistor, because
* the pre-amplifier's output noise is already in the first term. The hold
* resistors reach the latch's labelled inner nets by their flattened names.
Vlnstb lnstb 0 {vdd}
Xln   vdda 0 linp lcm lnstb lnq latch
Clnq  lnq 0 3f
Rhxm  xln.xm vdda 1k noisy=0
Rhxp  xln.xp vdda 1k noisy=0
Rhlm  xln.lm vdda 1k noisy=0
Rhlp  xln.lp vdda 1k noisy=0

* latch integration time
* Xlat runs free from reset. Vlin steps to 5 mV, the latch bench's input,
* so that every decision resolves. 1 mV was too little at ff_hot with the
* inputs near 0.3 V, where the SR stage's state left the latch deciding low.
Vlstb lstb_src 0 PULSE(0 {vdd} 51.75n 1n 1n 29.25n 62.5n)
Rlstb lstb_src lstb 50
Vlcm  lcm  0 DC {vcm}
Vlin  linp lcm DC 0 AC 1 PWL(0 0 5n 0 6n {latch_test})
Xlat  vdda 0 linp lcm lstb lq latch
Clq   lq 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* latch input level
op
let pre_cm = (v(xcmp.outp) + v(xcmp.outm)) / 2
set pre_cm = "$&pre_cm"
alter vlcm dc = $pre_cm

* strobe-edge point
* A failed operating point would silently become a transient one, so the
* post script checks that Xln's inner nets sit where they are held.
op
let lcm = v(lcm)
let lm = v(xln.lm)
let lp = v(xln.lp)
let xm = v(xln.xm)
let xp = v(xln.xp)
set lcm = "$&lcm"
set lm = "$&lm"
set lp = "$&lp"
set xm = "$&xm"
set xp = "$&xp"

* pre-amplifier noise
noise v(xcmp.outp,xcmp.outm) vin dec 20 1k 100g
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* pre-amplifier noise at the window bias
noise v(xcmpw.outp,xcmpw.outm) vin dec 20 1k 100g
setplot previous
wrdata noise_wbias_spectrum.txt inoise_spectrum onoise_spectrum

* latch noise
* The held levels go into the record as constant columns, because an
* operating point has no scale for wrdata.
noise v(xln.xm,xln.xp) vlin dec 20 1k 100g
setplot previous
let pre_cm = $pre_cm + 0 * frequency
let lcm = $lcm + 0 * frequency
let lm = $lm + 0 * frequency
let lp = $lp + 0 * frequency
let xm = $xm + 0 * frequency
let xp = $xp + 0 * frequency
wrdata latch_spectrum.txt inoise_spectrum pre_cm lcm lm lp xm xp

* window, gain and latch integration time
save v(xcmp.outp) v(xcmp.outm) v(xcmp.xpre.eq) v(strobe)
+    v(xcmpw.outp) v(xcmpw.outm) v(xcmpw.xpre.eq)
+    v(lstb) v(xlat.xm) v(xlat.xp) v(xlat.lm) v(xlat.lp)
tran 0.05n 125n
wrdata noise_window.txt v(xcmp.outp) v(xcmp.outm) v(xcmp.xpre.eq) v(strobe)
+    v(xcmpw.outp) v(xcmpw.outm) v(xcmpw.xpre.eq)
wrdata latch_window.txt v(lstb) v(xlat.xm) v(xlat.xp) v(xlat.lm) v(xlat.lp)
.endc
.end
