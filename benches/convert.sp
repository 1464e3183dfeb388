* Stillo convert bench
* ==========================================================================
* convert.sp    Full, delta and fallback step sequence
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 0

* input steps
* Each step lands near cycle 8 of the conversion before it, well after its
* sample. Codes in LSB: 967 (0.85 V, full after reset), 975.5 and 970.5
* (delta), 56.9 (0.05 V, fallback), 50.5 (delta), 967 (fallback), 980.5
* (delta), 512.5 (fallback near mid-scale), 520.5 (delta).
Vin vin_src 0 PWL(0 0.85
+ 1.250u 0.85                 1.251u {975.5*vref/1024}
+ 2.250u {975.5*vref/1024}    2.251u {970.5*vref/1024}
+ 3.250u {970.5*vref/1024}    3.251u 0.05
+ 4.250u 0.05                 4.251u {50.5*vref/1024}
+ 5.250u {50.5*vref/1024}     5.251u 0.85
+ 6.250u 0.85                 6.251u {980.5*vref/1024}
+ 7.250u {980.5*vref/1024}    7.251u {512.5*vref/1024}
+ 8.250u {512.5*vref/1024}    8.251u {520.5*vref/1024})

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(xadc.top) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 9.4u 0 2n
wrdata convert.txt v(vin) v(xadc.sample) v(xadc.top) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
