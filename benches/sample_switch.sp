* Stillo sample_switch bench
* ==========================================================================
* sample_switch.sp    On-resistance, track error, held error and load
* ==========================================================================

.include ../spice/sample_switch.sp
.param lsb   = {0.9/1024}
.param amp   = {0.45*0.891}
.param ts    = 300n
.param fslow = 12.7k
.param ffast = 487k
.param c_array = 2.81p
.param slope = 0.45e6
.param lead  = 100n

Vdd vdda 0 {vdd}
Von  on  0 {vdd}
Voff off 0 0

* on-resistance, switch closed, 1 uA through it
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

* five levels, held at DC and on a rising ramp through the level at ts
* Every held copy keeps the channel charge that the switch leaves on the bus
* when it opens, which a top-plate sampled array would take.
Vh1 h1_src 0 0.05
Vh2 h2_src 0 0.25
Vh3 h3_src 0 0.45
Vh4 h4_src 0 0.65
Vh5 h5_src 0 0.85
Rh1 h1_src h1_in 1k
Rh2 h2_src h2_in 1k
Rh3 h3_src h3_in 1k
Rh4 h4_src h4_in 1k
Rh5 h5_src h5_in 1k
Xh1 vdda 0 smp h1_in h1_vs sample_switch
Xh2 vdda 0 smp h2_in h2_vs sample_switch
Xh3 vdda 0 smp h3_in h3_vs sample_switch
Xh4 vdda 0 smp h4_in h4_vs sample_switch
Xh5 vdda 0 smp h5_in h5_vs sample_switch
Ch1 h1_vs 0 {c_array}
Ch2 h2_vs 0 {c_array}
Ch3 h3_vs 0 {c_array}
Ch4 h4_vs 0 {c_array}
Ch5 h5_vs 0 {c_array}

Vr1 r1_src 0 pwl(0 {0.05-slope*lead} {ts-lead} {0.05-slope*lead} {ts+60n} {0.05+slope*60n})
Vr2 r2_src 0 pwl(0 {0.25-slope*lead} {ts-lead} {0.25-slope*lead} {ts+60n} {0.25+slope*60n})
Vr3 r3_src 0 pwl(0 {0.45-slope*lead} {ts-lead} {0.45-slope*lead} {ts+60n} {0.45+slope*60n})
Vr4 r4_src 0 pwl(0 {0.65-slope*lead} {ts-lead} {0.65-slope*lead} {ts+60n} {0.65+slope*60n})
Vr5 r5_src 0 pwl(0 {0.85-slope*lead} {ts-lead} {0.85-slope*lead} {ts+60n} {0.85+slope*60n})
Rr1 r1_src r1_in 1k
Rr2 r2_src r2_in 1k
Rr3 r3_src r3_in 1k
Rr4 r4_src r4_in 1k
Rr5 r5_src r5_in 1k
Xr1 vdda 0 smp r1_in r1_vs sample_switch
Xr2 vdda 0 smp r2_in r2_vs sample_switch
Xr3 vdda 0 smp r3_in r3_vs sample_switch
Xr4 vdda 0 smp r4_in r4_vs sample_switch
Xr5 vdda 0 smp r5_in r5_vs sample_switch
Cr1 r1_vs 0 {c_array}
Cr2 r2_vs 0 {c_array}
Cr3 r3_vs 0 {c_array}
Cr4 r4_vs 0 {c_array}
Cr5 r5_vs 0 {c_array}

* driver energy, one close and one open on a supply of its own
Vde  vdd_e 0 {vdd}
Vsme sme_src 0 pwl(0 0 50n 0 51n {vdd} 200n {vdd} 201n 0)
Rsme sme_src sme 50
Vine ine_src 0 0.45
Rine ine_src ine 1k
Xe   vdd_e 0 sme ine vse sample_switch
Ce   vse 0 {c_array}

* input load, open and closed, with vs unloaded when closed
Vcin_open  cin_open  0 dc 0.45 ac 0
Vcin_shut  cin_shut  0 dc 0.45 ac 0
Xcin_open  vdda 0 off cin_open  cin_open_vs sample_switch
Xcin_shut  vdda 0 on  cin_shut  cin_shut_vs sample_switch
Ccin_open  cin_open_vs 0 {c_array}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdc 0 0.9 0.01
wrdata sample_switch_ron.txt v(dc_in) v(dc_vs)

alter @vcin_open[acmag] = 1
ac lin 1 1meg 1meg
let c_open = imag(-i(vcin_open))/(2*pi*1e6)
echo "c_in_open $&c_open" > sample_switch_load.txt
alter @vcin_open[acmag] = 0
alter @vcin_shut[acmag] = 1
ac lin 1 1meg 1meg
let c_shut = imag(-i(vcin_shut))/(2*pi*1e6)
echo "c_in_closed $&c_shut" >> sample_switch_load.txt

save v(slow_src) v(slow_vs) v(fast_src) v(fast_vs) i(Vde)
+ v(h1_vs) v(h2_vs) v(h3_vs) v(h4_vs) v(h5_vs)
+ v(r1_src) v(r2_src) v(r3_src) v(r4_src) v(r5_src)
+ v(r1_vs) v(r2_vs) v(r3_vs) v(r4_vs) v(r5_vs)
tran 0.1n 360n
wrdata sample_switch_track.txt v(slow_src) v(slow_vs) v(fast_src) v(fast_vs) i(Vde)
+ v(h1_vs) v(h2_vs) v(h3_vs) v(h4_vs) v(h5_vs)
+ v(r1_src) v(r2_src) v(r3_src) v(r4_src) v(r5_src)
+ v(r1_vs) v(r2_vs) v(r3_vs) v(r4_vs) v(r5_vs)
.endc
.end
