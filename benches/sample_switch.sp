* sample_switch bench: on-resistance and track error at the sine's steepest point

.include ../spice/sample_switch.sp
.param lsb   = {0.9/1024}
.param amp   = {0.45*0.891}
.param ts    = 300n
.param fslow = 12.7k
.param ffast = 487k
.param cdac  = 2.81p

Vdd vdda 0 {vdd}

* on-resistance, switch closed, 1 uA through it
Von  on_src 0 {vdd}
Ron  on_src on 50
Vdc  dc_src 0 0.45
Rdc  dc_src dc_in 1k
Xdc  vdda 0 on dc_in dc_vs sample_switch
Idc  dc_vs 0 1u
Cdc  dc_vs 0 {cdac}

* track, both sines cross mid-scale rising at ts
* The DAC top plate opens half a cycle before sample falls, so the charge on
* the array is frozen at ts and the held value is v(vs) at that instant.
Vsmp smp_src 0 pwl(0 {vdd} {ts+30.75n} {vdd} {ts+31.75n} 0)
Rsmp smp_src smp 50
Vslow slow_src 0 sin(0.45 {amp} {fslow} 0 0 {-360*fslow*ts})
Rslow slow_src slow_in 1k
Xslow vdda 0 smp slow_in slow_vs sample_switch
Cslow slow_vs 0 {cdac}
Vfast fast_src 0 sin(0.45 {amp} {ffast} 0 0 {-360*ffast*ts})
Rfast fast_src fast_in 1k
Xfast vdda 0 smp fast_in fast_vs sample_switch
Cfast fast_vs 0 {cdac}

.control
set num_threads=1
dc Vdc 0 0.9 0.01
let ron = (v(dc_in) - v(dc_vs)) / 1u
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"

tran 0.1n 360n
meas tran slow_ideal find v(slow_src) at=300n
meas tran fast_ideal find v(fast_src) at=300n
meas tran slow_held find v(slow_vs) at=300n
meas tran fast_held find v(fast_vs) at=300n
let slow_err = abs(slow_held - slow_ideal) / (0.9/1024)
let fast_err = abs(fast_held - fast_ideal) / (0.9/1024)
let slow_signed = (slow_held - slow_ideal) / (0.9/1024)
let fast_signed = (fast_held - fast_ideal) / (0.9/1024)
echo "track_err_lsb_slow = $&slow_err"
echo "track_err_lsb_fast = $&fast_err"
echo "track_signed_lsb_slow = $&slow_signed"
echo "track_signed_lsb_fast = $&fast_signed"
.endc
.end
