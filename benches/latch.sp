* Stillo latch bench
* ==========================================================================
* latch.sp    Regeneration time and decisions at 5 mV
* ==========================================================================
.include ../spice/latch.sp

* input common mode at the pre-amplifier's output
* The value is the tt one. The preamp bench prints out_cm_v at each corner
* (0.417 V at ss_cold, 0.301 V at ff_hot), and --at vic gives it here.
.param vic   = 0.355
.param vdiff = 5m

Vdda  vdda 0 {vdd}

* strobe, 16 MHz through 50 Ohm, rising at the clock's falling edge
Vstb  stb_src 0 PULSE(0 {vdd} 31.75n 1n 1n 29.25n 62.5n)
Rstb  stb_src strobe 50
Cstb  strobe 0 8f

* inputs, sign alternating each strobe so that q switches on every decision
* The pre-amplifier's output is seen as about 10 kOhm and 5 fF, so the
* latch's kickback settles as it would in the comparator.
Vinp  inp_src 0 PULSE({vic+vdiff/2} {vic-vdiff/2} 7.5n 1n 1n 61.5n 125n)
Vinm  inm_src 0 PULSE({vic-vdiff/2} {vic+vdiff/2} 7.5n 1n 1n 61.5n 125n)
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
