* Stillo transistor ramp for the model
* ==========================================================================
* ramp.sp    First pass of the delta ramp on the transistors
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

.include ../benches/delta_ramp.inc
.include ../benches/frame.inc

* The run stops after the sixth conversion, one full and five delta, before
* full_only changes anything.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 6.4u 0 2n
wrdata ramp.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
