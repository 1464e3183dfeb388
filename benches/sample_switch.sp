* Stillo sample_switch bench
* ==========================================================================
* sample_switch.sp    On-resistance and track error at the steepest slope
* ==========================================================================

.include ../spice/sample_switch.sp
.param lsb   = {0.9/1024}
.param amp   = {0.45*0.891}
.param ts    = 300n
.param fslow = 12.7k
.param ffast = 487k
.param c_array = 2.81p

Vdd vdda 0 {vdd}

* on-resistance, switch closed, 1 uA through it
Von  on_src 0 {vdd}
Ron  on_src on 50
Vdc  dc_src 0 0.45
Rdc  dc_src dc_in 1k
Xdc  vdda 0 on dc_in dc_vs sample_switch
Idc  dc_vs 0 1u
Cdc  dc_vs 0 {c_array}

* track, both sines cross mid-scale rising at ts
* The DAC top plate opens half a cycle before sample falls, so the charge on
* the array is frozen at ts and the held value is v(vs) at that instant.
Vsmp smp_src 0 pwl(0 {vdd} {ts+30.75n} {vdd} {ts+31.75n} 0)
Rsmp smp_src smp 50
Vslow slow_src 0 sin(0.45 {amp} {fslow} 0 0 {-360*fslow*ts})
Rslow slow_src slow_in 1k
Xslow vdda 0 smp slow_in slow_vs sample_switch
Cslow slow_vs 0 {c_array}
Vfast fast_src 0 sin(0.45 {amp} {ffast} 0 0 {-360*ffast*ts})
Rfast fast_src fast_in 1k
Xfast vdda 0 smp fast_in fast_vs sample_switch
Cfast fast_vs 0 {c_array}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dc_in) v(dc_vs) v(slow_src) v(slow_vs) v(fast_src) v(fast_vs)
dc Vdc 0 0.9 0.01
wrdata sample_switch_ron.txt v(dc_in) v(dc_vs)

tran 0.1n 360n
wrdata sample_switch_track.txt v(slow_src) v(slow_vs) v(fast_src) v(fast_vs)
.endc
.end
