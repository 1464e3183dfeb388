* Stillo power bench
* ==========================================================================
* power.sp    Analog supply power, full and delta mode
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* Four conversions in full_only mode, then four in delta mode at the same
* input.
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 PWL(0 {vdd} 4.400u {vdd} 4.401u 0)

* input
* centre of code 600, inside the kept range 576 to 607
Vin vin_src 0 {600.5*vref/1024}

.include frame.inc

* At ff_hot the run stopped at 4.13 us with a time step too small. A
* shunt of 1 fS on every node lets it through and draws no current that
* the power figures can see.
.option rshunt=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en) i(vdda)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 8.4u 0 2n
wrdata power.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en) i(vdda)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
