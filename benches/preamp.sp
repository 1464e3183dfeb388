* Stillo preamp bench
* ==========================================================================
* preamp.sp    Pre-amplifier gain, recovery, currents, equalize width
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp

.param vcm=0.6 lsb4=0.12m

Vpa   vpa  0 {vdd}
Vdda  vdda 0 {vdd}
Vclk  clk_src 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk  clk_src clk 50
* strobes up to the last window cycle, as the controller never strobes an
* idle comparator
Vstb  stb_src 0 PWL(0 0
+ 31.75n 0 32.75n {vdd} 62n {vdd} 63n 0  94.25n 0 95.25n {vdd} 124.5n {vdd} 125.5n 0  156.75n 0 157.75n {vdd} 187n {vdd} 188n 0
+ 219.25n 0 220.25n {vdd} 249.5n {vdd} 250.5n 0  281.75n 0 282.75n {vdd} 312n {vdd} 313n 0  344.25n 0 345.25n {vdd} 374.5n {vdd} 375.5n 0
+ 406.75n 0 407.75n {vdd} 437n {vdd} 438n 0  469.25n 0 470.25n {vdd} 499.5n {vdd} 500.5n 0  531.75n 0 532.75n {vdd} 562n {vdd} 563n 0
+ 594.25n 0 595.25n {vdd} 624.5n {vdd} 625.5n 0  656.75n 0 657.75n {vdd} 687n {vdd} 688n 0  719.25n 0 720.25n {vdd} 749.5n {vdd} 750.5n 0
+ 781.75n 0 782.75n {vdd} 812n {vdd} 813n 0  844.25n 0 845.25n {vdd} 874.5n {vdd} 875.5n 0  906.75n 0 907.75n {vdd} 937n {vdd} 938n 0
+ 969.25n 0 970.25n {vdd} 999.5n {vdd} 1000.5n 0  1031.75n 0 1032.75n {vdd} 1062n {vdd} 1063n 0  1094.25n 0 1095.25n {vdd} 1124.5n {vdd} 1125.5n 0
+ 1156.75n 0 1157.75n {vdd} 1187n {vdd} 1188n 0  1219.25n 0 1220.25n {vdd} 1249.5n {vdd} 1250.5n 0  1281.75n 0 1282.75n {vdd} 1312n {vdd} 1313n 0
+ 1344.25n 0 1345.25n {vdd} 1374.5n {vdd} 1375.5n 0  1406.75n 0 1407.75n {vdd} 1437n {vdd} 1438n 0  1469.25n 0 1470.25n {vdd} 1499.5n {vdd} 1500.5n 0
+ 1531.75n 0 1532.75n {vdd} 1562n {vdd} 1563n 0  1594.25n 0 1595.25n {vdd} 1624.5n {vdd} 1625.5n 0  1656.75n 0 1657.75n {vdd} 1687n {vdd} 1688n 0
+ 1719.25n 0 1720.25n {vdd} 1749.5n {vdd} 1750.5n 0  1781.75n 0 1782.75n {vdd} 1812n {vdd} 1813n 0  1844.25n 0 1845.25n {vdd} 1874.5n {vdd} 1875.5n 0
+ 1906.75n 0 1907.75n {vdd} 1937n {vdd} 1938n 0  1969.25n 0 1970.25n {vdd} 1999.5n {vdd} 2000.5n 0  2031.75n 0 2032.75n {vdd} 2062n {vdd} 2063n 0
+ 2094.25n 0 2095.25n {vdd} 2124.5n {vdd} 2125.5n 0  2156.75n 0 2157.75n {vdd} 2187n {vdd} 2188n 0  2219.25n 0 2220.25n {vdd} 2249.5n {vdd} 2250.5n 0
+ 2281.75n 0 2282.75n {vdd} 2312n {vdd} 2313n 0)
Rstb  stb_src strobe 50

* bias levels
* Boosted to edge 34, at the window bias to edge 37, then idle until en
* falls at edge 42.
Vboost boost 0 PWL(0 {vdd} 2125n {vdd} 2126n 0)
Vwbias wbias 0 PWL(0 0 2125n 0 2126n {vdd} 2312.5n {vdd} 2313.5n 0)
Ven   en   0 PWL(0 {vdd} 2625n {vdd} 2626n 0)

* inputs: top plate and its hold capacitor
* Overdrive of +0.5 V, then 0.12 mV the other way; -0.5 V, then +0.12 mV;
* then 1 mV for the gain. From edge 10 a ladder of levels from 25 to 800 uV
* follows, each one cycle after a 0.5 V step of the other sign.
Vtop  top_src 0 PWL(0 {vcm+0.5}
+ 188.5n {vcm+0.5}  189.5n {vcm-lsb4}
+ 251n {vcm-lsb4}   252n {vcm-0.5}
+ 376n {vcm-0.5}    377n {vcm+lsb4}
+ 438.5n {vcm+lsb4} 439.5n {vcm+1m}
+ 626n {vcm+1m} 627n {vcm+0.5}  688.5n {vcm+0.5} 689.5n {vcm-25u}
+ 751n {vcm-25u} 752n {vcm-0.5}  813.5n {vcm-0.5} 814.5n {vcm+25u}
+ 876n {vcm+25u} 877n {vcm+0.5}  938.5n {vcm+0.5} 939.5n {vcm-50u}
+ 1001n {vcm-50u} 1002n {vcm-0.5}  1063.5n {vcm-0.5} 1064.5n {vcm+50u}
+ 1126n {vcm+50u} 1127n {vcm+0.5}  1188.5n {vcm+0.5} 1189.5n {vcm-100u}
+ 1251n {vcm-100u} 1252n {vcm-0.5}  1313.5n {vcm-0.5} 1314.5n {vcm+100u}
+ 1376n {vcm+100u} 1377n {vcm+0.5}  1438.5n {vcm+0.5} 1439.5n {vcm-200u}
+ 1501n {vcm-200u} 1502n {vcm-0.5}  1563.5n {vcm-0.5} 1564.5n {vcm+200u}
+ 1626n {vcm+200u} 1627n {vcm+0.5}  1688.5n {vcm+0.5} 1689.5n {vcm-400u}
+ 1751n {vcm-400u} 1752n {vcm-0.5}  1813.5n {vcm-0.5} 1814.5n {vcm+400u}
+ 1876n {vcm+400u} 1877n {vcm+0.5}  1938.5n {vcm+0.5} 1939.5n {vcm-800u}
+ 2001n {vcm-800u} 2002n {vcm-0.5}  2063.5n {vcm-0.5} 2064.5n {vcm+800u}
+ 2126n {vcm+800u} 2127n {vcm})
Rtop  top_src top 100
Ctop  top 0 5.7p
Vref  ref 0 {vcm}

Xbias vdda 0 en nbias bias
Xpre  vpa 0 top ref outp outm nbias boost wbias en clk preamp
Xlat  vdda 0 outp outm strobe q latch
Cq    q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(outp) v(outm) v(xpre.eq) i(vpa)
* The largest step is 1 ns. With the default, the run stopped on a clock
* edge with the comparator idle (timestep too small).
tran 0.1n 3.5u 0 1n
wrdata preamp.txt v(q) v(outp) v(outm) v(xpre.eq) i(vpa)
.endc
.end
