* Stillo preamp bench
* ==========================================================================
* preamp.sp    Pre-amplifier gain, recovery, currents, equalize width
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp

.param vcm=0.6 lsb4=0.12m

Vpa   vpa  0 {vdd}
Vdda  vdda 0 {vdd}
Vclk  clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50
Vstb  stb_src 0 PULSE(0 {vdd} 31.75n 1n 1n 29.25n 62.5n)
Rstb  stb_src strobe 50
Vboost boost 0 PWL(0 {vdd} 624n {vdd} 625n 0)
Ven   en   0 PWL(0 {vdd} 749n {vdd} 750n 0)

* inputs: top plate and its hold capacitor
* Overdrive of +0.5 V, then 0.12 mV the other way; -0.5 V, then +0.12 mV;
* then 1 mV for the gain.
Vtop  top_src 0 PWL(0 {vcm+0.5}
+ 188.5n {vcm+0.5}  189.5n {vcm-lsb4}
+ 251n {vcm-lsb4}   252n {vcm-0.5}
+ 376n {vcm-0.5}    377n {vcm+lsb4}
+ 438.5n {vcm+lsb4} 439.5n {vcm+1m})
Rtop  top_src top 100
Ctop  top 0 5.7p
Vref  ref 0 {vcm}

Xbias vdda 0 en nbias bias
Xpre  vpa 0 top ref outp outm nbias boost en clk preamp
Xlat  vdda 0 outp outm strobe q latch
Cq    q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(outp) v(outm) v(xpre.eq) i(vpa)
tran 0.1n 1.6u
wrdata preamp.txt v(q) v(outp) v(outm) v(xpre.eq) i(vpa)
.endc
.end
