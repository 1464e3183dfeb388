* Stillo comparator input block run for the model
* ==========================================================================
* comparator_input.sp    Input capacitances of the boosted comparator
* ==========================================================================
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp

* The direct operating point fails, at ss_cold even in 1000 iterations, and
* gmin stepping finds it. noopiter goes to gmin stepping at once, which saves
* about a second of failed iterations in each analysis.
.option itl1=1000 noopiter

* The beta multiplier also solves with no current, so the operating point
* starts from the biased state and nbias is printed for a check.
.nodeset v(nbias)=0.3 v(xbias.ncore)=0.4 v(xbias.shift)=0.7 v(xbias.pgate)=0.6

Vdd    vdda   0 {vdd}
Ven    en     0 {vdd}
Vboost boost  0 {vdd}
Vclk   clk    0 0
Vstb   strobe 0 0

* inputs at vcm, each driven in turn with the other held
Vtop top 0 dc 0.6 ac 0
Vref ref 0 dc 0.6 ac 0

Xbias vdda 0 en nbias bias
Xcmp  vdda 0 top ref nbias boost 0 en clk strobe q comparator
Cq    q 0 5f

.control
set num_threads=1
let omega = 2*pi*1e6
op
let nbias = v(nbias)
echo "# comparator input block run" > comparator_input.txt
echo "nbias $&nbias" >> comparator_input.txt

* i(V) flows into the source, so the input draws -i; with top driven, the
* current that reaches the held ref source is the coupling between inputs
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtop))/omega
echo "c_in_top $&c" >> comparator_input.txt
let c = imag(i(vref))/omega
echo "c_in_cross $&c" >> comparator_input.txt
alter @vtop[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
let c = -imag(i(vref))/omega
echo "c_in_ref $&c" >> comparator_input.txt
.endc
.end
