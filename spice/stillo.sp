* ==========================================================================
* stillo.sp    Stillo converter top level
* ==========================================================================
* Needs sample_switch, cdac, preamp, latch, bias and comparator before it.
* The deck defines the controller model sar_logic (d_cosim, Icarus), so that
* the path of build/rtl/sar_ctrl.vvp can be given from the project's root.

.subckt stillo vdda vss vref vin clk rst_n en start full_only
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid delta

* logic inputs
* in_low equals in_high so that no edge passes through x, which Icarus
* would count as a second posedge.
Ain [clk rst_n en start full_only cmp] [clk_d rst_d en_d start_d full_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

* controller
Actrl [clk_d rst_d en_d start_d full_d cmp_d]
+ [sample_d rst_top_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+  win_d strobe_d boost_d wbias_d
+  q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d delta_d] sar_logic

* drives into the analog blocks
* Bridge edges of 200 ps stand in for a standard-cell output driving a
* short wire; each block buffers them again.
Aout [sample_d rst_top_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+     win_d strobe_d boost_d wbias_d]
+    [sample rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 win strobe boost wbias] logic_out
Acode [q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d delta_d]
+     [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid delta] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* wire loads, estimated
Cw_sample  sample  vss 10f
Cw_rst     rst_top vss 10f
Cw_win     win     vss 8f
Cw_strobe  strobe  vss 8f
Cw_boost   boost   vss 5f
Cw_wbias   wbias   vss 5f
Cw_b9 b9 vss 6f
Cw_b8 b8 vss 6f
Cw_b7 b7 vss 6f
Cw_b6 b6 vss 6f
Cw_b5 b5 vss 6f
Cw_b4 b4 vss 6f
Cw_b3 b3 vss 6f
Cw_b2 b2 vss 6f
Cw_b1 b1 vss 6f
Cw_b0 b0 vss 6f
Cw_top top vss 5f
Cw_ref ref vss 5f
Cw_cmp cmp vss 3f

* analog blocks
Xswitch vdda vss sample vin vs sample_switch
Xdac    vdda vss vref vs top ref en sample rst_top win
+       b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Xcmp    vdda vss top ref nbias boost wbias en clk strobe cmp comparator
Xbias   vdda vss en nbias bias
.ends stillo
