* Stillo DAC block run for the model
* ==========================================================================
* dac.sp    Bit weights and capacitances, small-signal
* ==========================================================================
.include ../spice/sample_switch.sp
.include ../spice/cdac.sp

* In hold the direct operating point fails on the floating top plate, ref
* and bus, and only gmin stepping finds it. noopiter goes to gmin stepping at
* once, which saves a second of failed iterations in each of the 16 analyses.
.option itl1=1000 noopiter

Vdd  vdda 0 {vdd}
Vref vref 0 dc {vref} ac 0

* controls, DC levels altered between the small-signal runs
Ven      en         0 {vdd}
Vsmp_sw  smp_sw     0 0
Vsmp     sample     0 0
Vrst     rst_top    0 0
Vwin     win        0 0
Vb9      b9         0 0
Vb8      b8         0 0
Vb7      b7         0 0
Vb6      b6         0 0
Vb5      b5         0 0
Vb4      b4         0 0
Vb3      b3         0 0
Vb2      b2         0 0
Vb1      b1         0 0
Vb0      b0         0 0

* input through 1 kOhm, mid-scale
Vin  vin_src 0 dc 0.45 ac 0
Rin  vin_src vin 1k

* operating point ties
* The top plate, ref and the bus float in hold, and the operating point
* does not converge with them floating (tt, ss_cold). 1 GOhm to their usual
* level moves a weight at 1 MHz, where the top plate is 25 kOhm and the bus
* 50 kOhm, by under 1e-4.
Vtie     tie 0 0.6
Rtie_top top tie 1g
Rtie_ref ref tie 1g
Vtie_bus tie_bus 0 0.45
Rtie_bus vs tie_bus 1g

* small-signal probes
Itop 0 top dc 0 ac 0
Iref 0 ref dc 0 ac 0
Ibus 0 vs  dc 0 ac 0

* blocks
* The comparator's input, a capacitance from each input to ground and one
* between them, comes from its own block run, whose c_in_top, c_in_ref and
* c_in_cross the bench gives ahead of this deck.
Xsw    vdda 0 smp_sw vin vs sample_switch
Xdut   vdda 0 vref vs top ref en sample rst_top win b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Cin_top   top 0   {c_in_top - c_in_cross}
Cin_ref   ref 0   {c_in_ref - c_in_cross}
Cin_cross top ref {c_in_cross}

.control
set num_threads=1
let omega = 2*pi*1e6
* vectors do not outlive their analysis, so levels are kept as variables
op
let high = v(vdda)
set high = "$&high"
echo "# dac block run" > dac.txt

* hold, every bit low, vref driven: coupling left over when no bit is on
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
let leak = real(v(top) - v(ref))
set leak = "$&leak"
echo "leak $leak" >> dac.txt

* one bit at a time
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vb$bit dc = $high
  ac lin 1 1meg 1meg
  let w = real(v(top) - v(ref)) - $leak
  echo "weight_$bit $&w" >> dac.txt
  alter vb$bit dc = 0
end
alter vwin dc = $high
ac lin 1 1meg 1meg
let w = real(v(top) - v(ref)) - $leak
echo "weight_window $&w" >> dac.txt
alter vwin dc = 0
alter @vref[acmag] = 0

* top-plate and hold capacitances in hold
alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let c = -1/(omega*imag(v(top)))
echo "c_top $&c" >> dac.txt
alter @itop[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 1meg 1meg
let c = -1/(omega*imag(v(ref)))
echo "c_ref $&c" >> dac.txt
alter @iref[acmag] = 0

* tracking with the top plate open: share of the sampled array
alter vsmp dc = $high
alter vsmp_sw dc = $high
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
let g = real((v(top) - v(ref))/v(vs))
echo "gain_top $&g" >> dac.txt
set gain = "$&g"
alter @vin[acmag] = 0

* bus capacitance while tracking, top plate at vcm and the switch open
alter vsmp_sw dc = 0
alter vrst dc = $high
alter @ibus[acmag] = 1
ac lin 1 1meg 1meg
let c = -1/(omega*imag(v(vs)))
echo "c_bus $&c" >> dac.txt
alter @ibus[acmag] = 0

* tracking gates on a 25 mV grid, bus driven, top plate open
* With the top plate floating the bus sees each section's gate in series
* with its capacitors, and every MSB section has the same time constant, so
* the real part of the bus impedance is the gates' resistance for the whole
* array at any frequency.
alter vrst dc = 0
alter rtie_bus = 1
alter @vtie_bus[acmag] = 1
set point = 0
foreach level 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9
  alter vtie_bus dc = $level
  ac lin 1 10meg 10meg
  let r = real(v(vs)/(-i(vtie_bus)))
  echo "r_trk_$point $&r" >> dac.txt
  let next = $point + 1
  set point = "$&next"
end

* reset drop, tracking at mid-scale
* The array's current holds the top plate off vcm through the reset switch
* while the ref hold carries almost none, so the held input lags by the
* drop over gain_top per volt a second of input slope.
alter vtie_bus dc = 0.45
alter vrst dc = $high
ac lin 1 1meg 1meg
let delay = imag((v(top) - v(ref))/v(vs))/(omega*$gain)
echo "reset_delay $&delay" >> dac.txt
alter @vtie_bus[acmag] = 0
alter rtie_bus = 1g
alter vsmp dc = 0
alter vrst dc = 0

.endc
.end
