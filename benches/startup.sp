* Stillo startup bench
* ==========================================================================
* startup.sp    Bias start-up after a supply ramp, after enable, and boosted
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/preamp.sp

.param vcm=0.6

* supply ramp with en high, then two enable cycles
* en follows vdda during the 10 us ramp, falls at 12 us and rises at 14 us with
* boost low. boost rises at 16 us, and en falls at 18 us and rises at 20 us with
* boost held high, so the boosted tail is nbias's load from the enable edge.
* Settling after the ramp is timed from the moment vdda reaches its final value.
Vdda   vdda  0 PWL(0 0 10u {vdd})
Ven    en    0 PWL(0 0 10u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd}
+                18u {vdd} 18.001u 0 20u 0 20.001u {vdd})
Vcm    cm    0 PWL(0 0 10u {vcm})
Vboost boost_src 0 PWL(0 0 16u 0 16.001u {vdd})
Rboost boost_src boost 50
Vclk   clk_src 0 0
Rclk   clk_src clk 50

* bias generator through its own meter
Vmeter vdda vdda_bias 0
Xbias vdda_bias 0 en nbias bias

* load, the pre-amplifier tail mirrors, through a meter of its own, window bias off
Vpre vdda vdda_pre 0
Xpre vdda_pre 0 cm cm outp outm nbias boost 0 en clk preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(en) v(boost) i(vmeter) i(vpre)
tran 1n 22u 0 2n
wrdata startup.txt v(vdda) v(en) v(boost) i(vmeter) i(vpre)
.endc
.end
