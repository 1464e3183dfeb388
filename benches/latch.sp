* Stillo latch bench
* ==========================================================================
* latch.sp    Regeneration time and decisions at 5 mV
* ==========================================================================
.include ../spice/latch.sp
.include ../spice/preamp.sp
.include ../spice/bias.sp

.param vcm   = 0.6
.param vdiff = 5m

Vdda  vdda 0 {vdd}

* strobe, 16 MHz through 50 Ohm, rising at the clock's falling edge
Vstb  stb_src 0 PULSE(0 {vdd} 31.75n 1n 1n 29.25n 62.5n)
Rstb  stb_src strobe 50
Cstb  strobe 0 8f

* input common mode
* A boosted pre-amplifier with both inputs at vcm and its equalizer off sets
* the latch's input common mode at each corner, as in the converter.
Vcm   cm   0 {vcm}
Vboost boost 0 {vdd}
Vclk  clk  0 0
Xbias vdda 0 vdda nbias bias
Xrep  vdda 0 cm cm rep_p rep_m nbias boost 0 vdda clk preamp

* inputs, sign alternating each strobe so that q switches on every decision
* The pre-amplifier's output is seen as about 10 kOhm and 5 fF, so the
* latch's kickback settles as it would in the comparator.
Vsign sign 0 PULSE(1 -1 7.5n 1n 1n 61.5n 125n)
Binp  inp_src 0 V = (v(rep_p) + v(rep_m))/2 + v(sign)*{vdiff/2}
Binm  inm_src 0 V = (v(rep_p) + v(rep_m))/2 - v(sign)*{vdiff/2}
Rinp  inp_src inp 10k
Rinm  inm_src inm 10k
Cinp  inp 0 5f
Cinm  inm 0 5f

Xdut  vdda 0 inp inm strobe q latch

* controller bridge input and its wire
Cq    q 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(strobe) v(q) v(inp) v(inm)
tran 0.05n 500n
wrdata latch.txt v(strobe) v(q) v(inp) v(inm)
.endc
.end
