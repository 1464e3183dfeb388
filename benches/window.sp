* Stillo window bench
* ==========================================================================
* window.sp    Window-bias decisions at 1 LSB and the hand-over to boost
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

* One LSB at the comparator is 0.41 mV (879 uV through the top-plate gain of
* 0.467). handover is the edge at which wbias falls and boost rises, 5 or 4.
.param vcm=0.6 lsb=0.41m big=0.5 handover=5 cy=62.5n

Vdda  vdda 0 {vdd}
Ven   en   0 {vdd}
Vclk  clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50

* delta schedule
* Each trial is eight cycles from its cycle 0. wbias rises at edge 2, the
* holds open at 2.5, the inputs change at edges 3, 4 and 5 and are decided
* at 3.5, 4.5 and 5.5, and boost ends the trial at edge 6. The comparator
* is idle in between. Trial 0 has no input and shows the common-mode kick.
* Boost is held for the first four cycles, because the operating point
* with the tail off was not found at ss_cold before the idle trickle.
Vwbias wbias 0 PWL(
+ 0 0
+ {(8+2)*cy} 0 {(8+2)*cy+1n} {vdd} {(8+handover)*cy} {vdd} {(8+handover)*cy+1n} 0
+ {(16+2)*cy} 0 {(16+2)*cy+1n} {vdd} {(16+handover)*cy} {vdd} {(16+handover)*cy+1n} 0
+ {(24+2)*cy} 0 {(24+2)*cy+1n} {vdd} {(24+handover)*cy} {vdd} {(24+handover)*cy+1n} 0
+ {(32+2)*cy} 0 {(32+2)*cy+1n} {vdd} {(32+handover)*cy} {vdd} {(32+handover)*cy+1n} 0
+ {(40+2)*cy} 0 {(40+2)*cy+1n} {vdd} {(40+handover)*cy} {vdd} {(40+handover)*cy+1n} 0)
Vboost boost 0 PWL(
+ 0 {vdd} {4*cy} {vdd} {4*cy+1n} 0
+ {(8+handover)*cy} 0 {(8+handover)*cy+1n} {vdd} {(8+6)*cy} {vdd} {(8+6)*cy+1n} 0
+ {(16+handover)*cy} 0 {(16+handover)*cy+1n} {vdd} {(16+6)*cy} {vdd} {(16+6)*cy+1n} 0
+ {(24+handover)*cy} 0 {(24+handover)*cy+1n} {vdd} {(24+6)*cy} {vdd} {(24+6)*cy+1n} 0
+ {(32+handover)*cy} 0 {(32+handover)*cy+1n} {vdd} {(32+6)*cy} {vdd} {(32+6)*cy+1n} 0
+ {(40+handover)*cy} 0 {(40+handover)*cy+1n} {vdd} {(40+6)*cy} {vdd} {(40+6)*cy+1n} 0)
Vrst  rst 0 PWL(
+ 0 {vdd}
+ {(8+2.5)*cy} {vdd} {(8+2.5)*cy+1n} 0 {(8+6.5)*cy} 0 {(8+6.5)*cy+1n} {vdd}
+ {(16+2.5)*cy} {vdd} {(16+2.5)*cy+1n} 0 {(16+6.5)*cy} 0 {(16+6.5)*cy+1n} {vdd}
+ {(24+2.5)*cy} {vdd} {(24+2.5)*cy+1n} 0 {(24+6.5)*cy} 0 {(24+6.5)*cy+1n} {vdd}
+ {(32+2.5)*cy} {vdd} {(32+2.5)*cy+1n} 0 {(32+6.5)*cy} 0 {(32+6.5)*cy+1n} {vdd}
+ {(40+2.5)*cy} {vdd} {(40+2.5)*cy+1n} 0 {(40+6.5)*cy} 0 {(40+6.5)*cy+1n} {vdd})
Vrstb rstb 0 PWL(
+ 0 0
+ {(8+2.5)*cy} 0 {(8+2.5)*cy+1n} {vdd} {(8+6.5)*cy} {vdd} {(8+6.5)*cy+1n} 0
+ {(16+2.5)*cy} 0 {(16+2.5)*cy+1n} {vdd} {(16+6.5)*cy} {vdd} {(16+6.5)*cy+1n} 0
+ {(24+2.5)*cy} 0 {(24+2.5)*cy+1n} {vdd} {(24+6.5)*cy} {vdd} {(24+6.5)*cy+1n} 0
+ {(32+2.5)*cy} 0 {(32+2.5)*cy+1n} {vdd} {(32+6.5)*cy} {vdd} {(32+6.5)*cy+1n} 0
+ {(40+2.5)*cy} 0 {(40+2.5)*cy+1n} {vdd} {(40+6.5)*cy} {vdd} {(40+6.5)*cy+1n} 0)

* strobe at the decisions alone, as the controller gives it
Vstb  stb_src 0 PWL(
+ 0 0
+ {(8+3)*cy+31.75n} 0 {(8+3)*cy+32.75n} {vdd} {(8+3)*cy+62n} {vdd} {(8+3)*cy+63n} 0
+ {(8+4)*cy+31.75n} 0 {(8+4)*cy+32.75n} {vdd} {(8+4)*cy+62n} {vdd} {(8+4)*cy+63n} 0
+ {(8+5)*cy+31.75n} 0 {(8+5)*cy+32.75n} {vdd} {(8+5)*cy+62n} {vdd} {(8+5)*cy+63n} 0
+ {(16+3)*cy+31.75n} 0 {(16+3)*cy+32.75n} {vdd} {(16+3)*cy+62n} {vdd} {(16+3)*cy+63n} 0
+ {(16+4)*cy+31.75n} 0 {(16+4)*cy+32.75n} {vdd} {(16+4)*cy+62n} {vdd} {(16+4)*cy+63n} 0
+ {(16+5)*cy+31.75n} 0 {(16+5)*cy+32.75n} {vdd} {(16+5)*cy+62n} {vdd} {(16+5)*cy+63n} 0
+ {(24+3)*cy+31.75n} 0 {(24+3)*cy+32.75n} {vdd} {(24+3)*cy+62n} {vdd} {(24+3)*cy+63n} 0
+ {(24+4)*cy+31.75n} 0 {(24+4)*cy+32.75n} {vdd} {(24+4)*cy+62n} {vdd} {(24+4)*cy+63n} 0
+ {(24+5)*cy+31.75n} 0 {(24+5)*cy+32.75n} {vdd} {(24+5)*cy+62n} {vdd} {(24+5)*cy+63n} 0
+ {(32+3)*cy+31.75n} 0 {(32+3)*cy+32.75n} {vdd} {(32+3)*cy+62n} {vdd} {(32+3)*cy+63n} 0
+ {(32+4)*cy+31.75n} 0 {(32+4)*cy+32.75n} {vdd} {(32+4)*cy+62n} {vdd} {(32+4)*cy+63n} 0
+ {(32+5)*cy+31.75n} 0 {(32+5)*cy+32.75n} {vdd} {(32+5)*cy+62n} {vdd} {(32+5)*cy+63n} 0
+ {(40+3)*cy+31.75n} 0 {(40+3)*cy+32.75n} {vdd} {(40+3)*cy+62n} {vdd} {(40+3)*cy+63n} 0
+ {(40+4)*cy+31.75n} 0 {(40+4)*cy+32.75n} {vdd} {(40+4)*cy+62n} {vdd} {(40+4)*cy+63n} 0
+ {(40+5)*cy+31.75n} 0 {(40+5)*cy+32.75n} {vdd} {(40+5)*cy+62n} {vdd} {(40+5)*cy+63n} 0)
Rstb  stb_src strobe 50

* inputs
* Both holds are 5.8 pF, as the top plate, so a kick of the common mode
* leaves no difference. The DAC step reaches top through half of its hold,
* and the drive is scaled by 2.12 for the comparator's own input load.
Vdrv  drv 0 PWL(
+ 0 0
+ {(8+3)*cy+1n} 0 {(8+3)*cy+2n} 0
+ {(8+4)*cy+1n} 0 {(8+4)*cy+2n} 0
+ {(8+5)*cy+1n} 0 {(8+5)*cy+2n} 0
+ {(8+6)*cy+1n} 0 {(8+6)*cy+2n} 0
+ {(16+3)*cy+1n} 0 {(16+3)*cy+2n} {2.12*lsb}
+ {(16+4)*cy+1n} {2.12*lsb} {(16+4)*cy+2n} {-2.12*lsb}
+ {(16+5)*cy+1n} {-2.12*lsb} {(16+5)*cy+2n} {2.12*lsb}
+ {(16+6)*cy+1n} {2.12*lsb} {(16+6)*cy+2n} 0
+ {(24+3)*cy+1n} 0 {(24+3)*cy+2n} {-2.12*lsb}
+ {(24+4)*cy+1n} {-2.12*lsb} {(24+4)*cy+2n} {2.12*lsb}
+ {(24+5)*cy+1n} {2.12*lsb} {(24+5)*cy+2n} {-2.12*lsb}
+ {(24+6)*cy+1n} {-2.12*lsb} {(24+6)*cy+2n} 0
+ {(32+3)*cy+1n} 0 {(32+3)*cy+2n} {2.12*lsb}
+ {(32+4)*cy+1n} {2.12*lsb} {(32+4)*cy+2n} {2.12*big}
+ {(32+5)*cy+1n} {2.12*big} {(32+5)*cy+2n} {-2.12*lsb}
+ {(32+6)*cy+1n} {-2.12*lsb} {(32+6)*cy+2n} 0
+ {(40+3)*cy+1n} 0 {(40+3)*cy+2n} {-2.12*lsb}
+ {(40+4)*cy+1n} {-2.12*lsb} {(40+4)*cy+2n} {-2.12*big}
+ {(40+5)*cy+1n} {-2.12*big} {(40+5)*cy+2n} {2.12*lsb}
+ {(40+6)*cy+1n} {2.12*lsb} {(40+6)*cy+2n} 0)
Ctd   drv top 2.9p
Ctg   top 0   2.9p
Crg   ref 0   5.8p
Vcm   cm_src 0 {vcm}
Rcm   cm_src cm 100

* hold switches, one transmission gate each
XRTN  top rst  cm   0    sg13_lv_nmos w=4u l=0.13u
XRTP  top rstb cm   vdda sg13_lv_pmos w=4u l=0.13u
XRRN  ref rst  cm   0    sg13_lv_nmos w=4u l=0.13u
XRRP  ref rstb cm   vdda sg13_lv_pmos w=4u l=0.13u

Xbias vdda 0 en nbias bias
Xcmp  vdda 0 top ref nbias boost wbias en clk strobe q comparator
Cq    q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(top) v(ref) v(wbias) v(boost)
* The largest step is 1 ns, because the run stopped on a clock edge with the
* comparator idle (timestep too small) with the default.
tran 0.1n 3u 0 1n
wrdata window.txt v(q) v(top) v(ref) v(wbias) v(boost)
.endc
.end
