* Stillo delta bench
* ==========================================================================
* delta.sp    Slow ramp in the window, delta against full
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* full_only rises after the sixth conversion, so the same ramp is converted
* again by full searches, six microseconds later.
Vrst   rst_n     0 PWL(0 0 3.100u 0 3.101u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 3.150u 0 3.151u {vdd})
Vfull  full_only 0 PWL(0 0 8.900u 0 8.901u {vdd})

* ramp
* 3.9 LSB a conversion from 581.0 LSB, sampled at 3.375 us + k us. The kept
* range is 576 to 607, so every sample stays 5 LSB inside it.
Vin vin_src 0 PWL(0 {581.0*vref/1024}
+ 3.375u {581.0*vref/1024}    8.875u {602.45*vref/1024}
+ 8.876u {579.054*vref/1024}  9.375u {581.0*vref/1024}
+ 14.875u {602.45*vref/1024})

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 15.1u
wrdata delta.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
