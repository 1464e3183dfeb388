* Stillo window edge bench on mismatch samples
* ==========================================================================
* edges_mismatch.sp    Inputs outside the part's own kept range
* ==========================================================================

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=150p

* control
* Eight conversions from reset, then the four edge inputs again in full_only
* mode. full_only rises during the eighth conversion, after it has read its
* path, and before the ninth reads its own.
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 PWL(0 0 8.400u 0 8.401u {vdd})

* anchor code
* The first conversion codes the anchor, 592.5 LSB, as the part's own code
* c. code is dout over 1024, and held takes it while dout still shows c.
* Rhold only gives held a DC path. At 1 GOhm it drained held by 0.6 LSB a
* microsecond, which moved the last edge inputs by 4 LSB.
Bcode  code 0 V = (512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5)
+                 + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / (1024*{vdd})
Vtake  take 0 PWL(0 0 1.550u 0 1.551u 1 1.650u 1 1.651u 0)
Bhold  0 held I = 1m*(v(code) - v(held))*v(take)
Chold  held 0 1p
Rhold  held 0 1t

* inputs
* An edge input is placed at its target in the part's own codes, target
* less 0.5 less c LSB away from the anchor, so it lies 1.1 or 1.5 LSB
* outside the kept range 576 to 607 as the part codes it, within the half
* LSB that one anchor code leaves open. The anchor follows every edge
* input, so that each edge input meets the kept MSBs of the anchor. First
* pass: anchor, 574.9, anchor, 574.5, anchor, 609.1, anchor, 609.5; then
* 574.9, 574.5, 609.1 and 609.5 in full searches. The first edge input
* steps in after the anchor code is taken, 175 ns before its sample, and the
* others near cycle 9 of the conversion before.
Vsel   sel 0 PWL(0 0
+ 1.700u 0 1.701u 1    2.250u 1 2.251u 0    3.250u 0 3.251u 1    4.250u 1 4.251u 0
+ 5.250u 0 5.251u 1    6.250u 1 6.251u 0    7.250u 0 7.251u 1)
Vtgt   tgt 0 PWL(0 {574.9/1024}
+ 2.250u {574.9/1024} 2.251u {574.5/1024}    4.250u {574.5/1024} 4.251u {609.1/1024}
+ 6.250u {609.1/1024} 6.251u {609.5/1024}
+ 8.250u {609.5/1024} 8.251u {574.9/1024}    9.250u {574.9/1024} 9.251u {574.5/1024}
+ 10.250u {574.5/1024} 10.251u {609.1/1024}  11.250u {609.1/1024} 11.251u {609.5/1024})
Vpass  pass 0 PWL(0 0 8.250u 0 8.251u 1)
Bin    vin_src 0 V = {vref}*(592.5/1024 + max(v(sel), v(pass))*(v(tgt) - 0.5/1024 - v(held)))

.include frame.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xadc.sample) v(valid) v(delta) v(en) v(held)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 12.6u 0 2n
wrdata edges.txt v(vin) v(xadc.sample) v(valid) v(delta) v(en) v(held)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
