* Stillo window edge bench
* ==========================================================================
* edges.sp    Inputs at the guarded window edges, delta against full
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* Five conversions from reset, then the four edge inputs again in full_only
* mode. full_only rises during the fifth conversion, after it has read its
* path, and before the sixth reads its own.
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 PWL(0 0 5.400u 0 5.401u {vdd})

* inputs
* Kept range 576 to 607, window tests at 577 and 607. Codes in LSB: 592.5
* (full after reset), 577.5 (inside the low test, delta), 576.5 (outside
* it, fallback, which keeps the range), 606.5 (inside the high test,
* delta), 607.5 (outside it, fallback); then 577.5, 576.5, 606.5 and 607.5
* in full searches. Each step lands near cycle 9 of the conversion before
* it.
Vin vin_src 0 PWL(0 {592.5*vref/1024}
+ 1.250u {592.5*vref/1024}    1.251u {577.5*vref/1024}
+ 2.250u {577.5*vref/1024}    2.251u {576.5*vref/1024}
+ 3.250u {576.5*vref/1024}    3.251u {606.5*vref/1024}
+ 4.250u {606.5*vref/1024}    4.251u {607.5*vref/1024}
+ 5.250u {607.5*vref/1024}    5.251u {577.5*vref/1024}
+ 6.250u {577.5*vref/1024}    6.251u {576.5*vref/1024}
+ 7.250u {576.5*vref/1024}    7.251u {606.5*vref/1024}
+ 8.250u {606.5*vref/1024}    8.251u {607.5*vref/1024})

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 9.6u 0 2n
wrdata edges.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
