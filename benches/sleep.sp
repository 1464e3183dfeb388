* Stillo sleep bench
* ==========================================================================
* sleep.sp    Power-down current, clock running, start high
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* Two conversions charge and use the array, then en falls with clk and
* start still running. The current is averaged over the last microsecond.
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd} 2.600u {vdd} 2.601u 0)
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 0

* input
Vin vin_src 0 0.45

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vdda) i(vref)
tran 0.5n 4.7u 0 2n
wrdata sleep.txt v(en) i(vdda) i(vref)
.endc
.end
