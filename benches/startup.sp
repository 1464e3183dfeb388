* Stillo startup bench
* ==========================================================================
* startup.sp    Bias start-up after a slow supply ramp and after enable
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/preamp.sp

.param vcm=0.6

* supply ramp with en high, then an enable cycle
* en follows vdda during the 10 us ramp, falls at 12 us and rises at 14 us.
* Settling after the ramp is timed from the moment vdda reaches its final
* value.
Vdda  vdda 0 PWL(0 0 10u {vdd})
Ven   en   0 PWL(0 0 10u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd})
Vcm   cm   0 PWL(0 0 10u {vcm})
Vboost boost 0 0
Vclk  clk_src 0 0
Rclk  clk_src clk 50

* bias generator through its own meter
Vmeter vdda vdda_bias 0
Xbias vdda_bias 0 en nbias bias

* load, the pre-amplifier tail mirrors
Xpre  vdda 0 cm cm outp outm nbias boost 0 en clk preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(en) i(vmeter)
tran 1n 16u 0 2n
wrdata startup.txt v(vdda) v(en) i(vmeter)
.endc
.end
