* Stillo wake bench
* ==========================================================================
* wake.sp    Conversions 500 ns after enable
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* Two settled conversions, then two sleeps of 1 us. rst_n pulses in the
* first sleep, so the first wake runs a full search and the second a delta
* conversion from the kept MSBs. start rises 500 ns after each en edge and
* falls inside the conversion, so one conversion follows each wake.
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd} 3.000u {vdd} 3.001u 0 3.100u 0 3.101u {vdd})
Ven    en        0 PWL(0 0 100n {vdd} 2.800u {vdd} 2.801u 0 3.800u 0 3.801u {vdd}
+                      5.400u {vdd} 5.401u 0 6.400u 0 6.401u {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd} 2.300u {vdd} 2.301u 0 4.300u 0 4.301u {vdd}
+                      4.800u {vdd} 4.801u 0 6.900u 0 6.901u {vdd} 7.400u {vdd} 7.401u 0)
Vfull  full_only 0 0

* input
* 0.30 V, the centre of code 341, held through the whole run
Vin vin_src 0 {341.5*vref/1024}

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 7.7u 0 2n
wrdata wake.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
