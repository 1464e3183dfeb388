* Stillo dc bench
* ==========================================================================
* dc.sp    Six DC inputs, full searches
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 {vdd}

* input levels
* One level a conversion, changed near cycle 9 of the conversion before it.
* Codes in LSB: 56.9 (0.05 V), 256.3 and 511.7 (MSB transitions), 682.5,
* 853.5, 967.1 (0.85 V).
Vin vin_src 0 PWL(0 0.05
+ 1.250u 0.05                 1.251u {256.3*vref/1024}
+ 2.250u {256.3*vref/1024}    2.251u {511.7*vref/1024}
+ 3.250u {511.7*vref/1024}    3.251u {682.5*vref/1024}
+ 4.250u {682.5*vref/1024}    4.251u {853.5*vref/1024}
+ 5.250u {853.5*vref/1024}    5.251u 0.85)

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 6.6u 0 2n
wrdata dc.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
