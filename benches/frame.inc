* ==========================================================================
* frame.inc    Converter, supplies, clock and output loads
* ==========================================================================
* Included by every converter bench after its own vin, rst_n, en, start and
* full_only sources. The deck itself defines the model sar_logic.

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp
.include ../spice/stillo.sp

* power-up
* The supplies ramp from zero so that the operating point is trivial. The
* vcm node and both holds start at the divider's level, because the
* divider alone takes 3 us to charge the 43 pF of decoupling, and no
* converter bench judges the power-up itself (wake and sleep judge en
* edges long after it). Reset is released 0.5 us after the ramp.
Vdda_ramp  vdda_src 0 PWL(0 0 100n {vdd})
Vref_ramp  vref_src 0 PWL(0 0 100n {vref})
.ic v(xadc.xdac.vcm)={2*vref/3} v(xadc.top)={2*vref/3} v(xadc.ref)={2*vref/3}

* tolerance
* The converter benches relax reltol from the configuration's 1e-4 to 3e-4,
* which leaves the convert codes unchanged at every corner and the top
* plate within 5 uV (median) for a quarter less CPU time. The block benches,
* which read sub-LSB drifts, keep 1e-4.
.option reltol=3e-4

* supply meters
Vdda  vdda vdda_src 0
Vref  vref vref_src 0

* clock, 16 MHz through 50 Ohm
Vclk  clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50

* input through 1 kOhm
Rin   vin_src vin 1k

* converter
Xadc  vdda 0 vref vin clk rst_n en start full_only
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid delta stillo

* output loads
Cd9 d9 0 5f
Cd8 d8 0 5f
Cd7 d7 0 5f
Cd6 d6 0 5f
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
Cvalid valid 0 5f
Cdelta delta 0 5f
