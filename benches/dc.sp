* Stillo dc bench
* ==========================================================================
* dc.sp    Six DC inputs, full searches
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
Vrst   rst_n     0 PWL(0 0 3.100u 0 3.101u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 3.150u 0 3.151u {vdd})
Vfull  full_only 0 {vdd}

* input levels
* One level a conversion, changed near cycle 9 of the conversion before it.
* Codes in LSB: 56.9 (0.05 V), 256.3 and 511.7 (MSB transitions), 682.5,
* 853.5, 967.1 (0.85 V).
Vin vin_src 0 PWL(0 0.05
+ 3.750u 0.05                 3.751u {256.3*vref/1024}
+ 4.750u {256.3*vref/1024}    4.751u {511.7*vref/1024}
+ 5.750u {511.7*vref/1024}    5.751u {682.5*vref/1024}
+ 6.750u {682.5*vref/1024}    6.751u {853.5*vref/1024}
+ 7.750u {853.5*vref/1024}    7.751u 0.85)

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 9.1u
wrdata dc.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
