Stillo design notes
===================

1 Failures met
--------------

The failures below were met while the first cut was put together, each with
its cause and fix.

1.1 Counter doubled under d_cosim
  A counter clocked through an adc_bridge with in_low 0.5 V and in_high 0.6 V
  counted two edges for each clock edge. The bridge passes each edge through x,
  and Icarus takes both 0 to x and x to 1 as a posedge. The converter's bridge
  has in_low equal to in_high (0.6 V).

1.2 Converter operating point
  The first transient operating point of the whole converter fails at tt with
  every node at nan. A reset that left the top plate floating was one cause,
  so reset now leaves the array tracking with rst_top high. The operating point
  still failed at tt and ss_cold. The convert bench now ramps vdda, vref and en
  from zero in 100 ns, so the operating point is trivial, and releases reset
  after 3 us, when the vcm network has charged. function_typical then passes
  (convert, tt, schematic, signoff sim on 2026-12-22).

1.3 Equalize generator current
  The RC delay of the equalize pulse generator charges 150 fF every clock
  cycle, which put the pre-amplifier's low-bias current at 5.2 uA against a
  4 uA budget. The generator is now gated by boost, since decisions are only
  made while the pre-amplifier is boosted (1.08 uA low bias, preamp bench, tt).

1.4 Testbench keyword
  A task variable named before did not compile in Icarus, because before is a
  SystemVerilog keyword. It was renamed.

1.5 Bias off current at ff_hot
  With en low, the bias generator drew 72 nA at ff_hot against a 20 nA
  budget. The power-down clamp holds pgate at vdda, and the four XMN2 devices
  leaked 60 nA from it. XMN3 now stacks on XMN2 and is off in power-down, and
  the start-up device XMS1 is smaller (16.5 nA at ff_hot, startup bench).

1.6 Bias settling after enable
  The first generator reached 2% of its final current 294 ns after en rose
  at tt, 380 ns at ss_cold and 348 ns at ff_hot, against the 300 ns block
  budget. Its kick overshot, and the last few percent settled with a time
  constant of about 100 ns, set by the gates of the pre-amplifier's tail
  mirrors on nbias inside the beta-multiplier loop. With the present
  pre-amplifier's 25 tail units it would take 443 ns at ss_cold, past the
  400 ns row.

  The core now runs at half the output current on its own diode node
  (ncore), and nbias is driven outside the loop by a source follower (XMH)
  and a 2u/2u diode (XMN4). XMR, in the core's diode branch, holds the
  follower's gate one drop above ncore, so nbias sits at ncore and every
  2u/2u unit on nbias carries about 0.83 uA at tt, as before. The follower
  sources many times its quiescent current while nbias is low, and the
  loop now holds only the core's own small gates, so the mirror gates no
  longer set its time constant. The kick is held ready in power-down
  (1.15).

  The table below gives the startup bench (signoff sim, one corner at a
  time) with the pre-amplifier's 25 tail units on nbias. The first row has
  the drawn comparator core extracted, as sign-off runs it, and the others
  are on the schematic. The rows for 38 units (twice the 19 units of the
  first pre-amplifier) and for the tail come from the same deck with a
  local copy of the pre-amplifier, which has a meter on XMT1. The tail
  rows give the time for its low-bias tail current to reach 2% of its
  final value after en rises.

  ========================  ======  =======  ======
  Figure                    tt      ss_cold  ff_hot
  ========================  ======  =======  ======
  settle_ns                 130.9   158.7    118.1
  settle_ns, schematic      127.7   154.5    116.5
  settle_ns, 38 units       141.8   170.1    128.8
  tail settling, 25 units   197     223      190
  tail settling, 38 units   218     242      211
  i_bias_ua                 1.57    0.93     2.31
  i_off_na                  0.45    0.066    10.6
  ripple_pct                8e-7    1e-6     1e-7
  ========================  ======  =======  ======

  At 1.08 V, settle_ns is 137 ns at tt and 128 ns at ff_hot with the drawn
  core. Over 16 mismatch seeds at tt (the kit's mos_tt_mismatch, same local
  deck) the tail current spreads by 10.2% (one sigma) against 10.9% with
  the first generator, and the slowest seed settles in 144 ns (tail
  228 ns).

  Switching the boost off pulls nbias down by about 27 mV in the preamp
  bench at tt. It is back within 1 mV 75 ns later, where the first
  generator was still 10 mV low after 115 ns. The bench's i_low_ua, taken
  from 55 to 115 ns after the boost ends, now reads the settled 1.28 uA,
  where it read 1.01 uA with the first generator (preamp, signoff sim, tt).

1.7 Top-plate reset at ss_cold
  With the first cut's 4u transmission gate, convert failed all nine
  conversions at ss_cold (convert, ss_cold, signoff sim). At -40 C and
  1.08 V the reset NMOS is off at the 0.6 V of vcm and the PMOS is barely
  on, about 17 kOhm together, and the parked DAC left the top plate at
  0.07 V, so every reset had to carry the whole input back. The top plate
  was still 72 mV from vcm when rst_top fell. Three changes fixed it. The
  controller now returns the array to tracking on the edge that gives the
  code, so the bottom plates meet the new input before the reset closes and
  the reset only carries the input step. The reset NMOS is 24u, and the
  PMOS is 16u at L = 0.45u, which in the kit's models conducts better at
  ss_cold than 0.13u and leaks nine times less at ff_hot. The ref switch keeps
  the same W/C. convert then passes at ss_cold with max_err_lsb 0.37.

1.8 vcm divider on rhigh
  The vcm divider was three rhigh units, whose resistance doubles from
  ff_hot to ss_cold (23.6 to 52 kOhm for one unit). vcm charged with a time
  constant of 2 us at ss_cold and was 0.48 V when reset was released, and
  the vref current reached 13.4 uA at ff_hot. The divider is now rppd,
  which moves by 9% over the corners.

1.9 Switch opened by en read as a sample
  The wake post script counted the sampling switch opening at en fall as an
  abandoned conversion. The converter benches now record en, and a sampling
  edge while en is low is no sample.

1.10 Equalize switch at ss_cold
  The preamp bench missed its recovery figure at ss_cold. The single NMOS
  equalize switch is near threshold at the first stage's 0.55 V and left
  the outputs 12 mV apart after a 0.5 V overdrive. Both equalize switches
  are now transmission gates (recovery_ok 1 at ss_cold and tt, preamp
  bench, signoff sim).

1.11 Reset leak at ff_hot with 1.08 V
  At ff, 85 C and 1.08 V a window test with a far kept code takes the top
  plate to 1.02 V, 60 mV under the reset PMOS gate. The cdac bench then
  loses 0.26 LSB at 0.05 V (0.51 LSB with the first cut's 4u at 0.13u),
  against 0.1 LSB. Shrinking the PMOS would undo 1.7, so the crossing is
  kept as the stretch row cdac_charge_lost_low_1v08 and listed as open.

1.12 Latch at ss_cold
  The latch bench first drove the latch at the tt output level of the
  pre-amplifier (0.355 V), where at ss_cold it resolved no negative input,
  and at the ss_cold level of 0.417 V it took 7.2 ns against 5 ns. The bench
  now takes its common mode from a boosted pre-amplifier replica with both
  inputs at vcm, so every corner sees its own level. The input pair and the
  tail are now 4u, which gives 3.9 ns at ss_cold (latch, signoff sim).

1.13 Latch term of the noise estimate
  The noise figure's latch term was an assumed 2 mV rms at the latch input
  (4kT/(gm t) with gm and t chosen by hand), divided by the pre-amplifier's
  integrated gain, so half of the estimate came from no simulation. The
  noise bench now holds a second latch in evaluation, with its strobe high
  and both inputs at the pre-amplifier's output common mode from the same
  operating point, and the post script fails unless lm and lp, and xm and
  xp, are within 5 mV of each other. The latch's input-referred density
  from .noise at that balanced point is integrated from 1 kHz through the
  sinc response of a boxcar of length T. T is measured in a transient of
  the same latch, from the mean of xm and xp falling 50 mV below vdda to
  the mean of lm and lp falling 0.2 V, before the PMOS pair conducts. The
  table below gives the noise bench's figures on the schematic (signoff
  sim, one corner at a time).

  ============  =======  =======  =======
  Figure        tt       ss_cold  ff_hot
  ============  =======  =======  =======
  latch_t_ns    0.397    1.08     0.203
  latch_in_uv   855      1965     996
  vn_latch_uv   36.8     91.2     41.3
  vn_pre_uv     176.8    155.5    199.2
  vn_uv         180.5    180.2    203.4
  ============  =======  =======  =======

  The term errs high, because the regenerative pairs conduct at the
  balanced point and add noise that they do not add while the input pair
  integrates. At ss_cold the input pair is also in triode there (xm at
  18 mV), so the term stays close to the old bound at that corner.

1.14 Follower drain leak at ff_hot
  With its gate and source clamped to vss, the follower XMH leaked 17 nA
  from vdda at ff_hot, and the generator drew 33 nA with en low against
  20 nA. The kit's lv NMOS leak more with a longer channel at ff_hot
  (1.9 nA/um at 0.13u, 13 nA/um at 0.5u and 8 nA/um at 2u, with 1.32 V
  across and the gate at the source). XMC now opens the follower's drain
  in power-down, and the stacks that block a leak in power-down (XMN3,
  XMS6, XMS7) are 0.13u long. The generator then draws 10.6 nA at ff_hot.

1.15 Late kick
  With the kick device discharging pgate into the small ncore node, the
  core started only 60 to 75 ns after en rose at ss_cold, because the
  starved inverter had to charge kick from zero first. Discharging pgate
  into vss instead started it at once but overshot nbias by 80 mV, and the
  tail current then took 400 ns to settle. kick is now held high in
  power-down, and XMS6 lets XMS1 pull pgate towards ncore as soon as ena
  rises. The core is up within 20 ns.

1.16 Start-up sensing
  A 0.13u sense NMOS never fully released the kick at the 0.26 to 0.33 V of
  ncore, and the generator drew 3.6 to 5.2 uA and oscillated at tt and
  ff_hot. XMS2 is 0.5u long again, with the 0.13u stack XMS7 below it. The
  first starved PMOS (0.3u by 30u) put 9 um2 of gate on ncore and slowed the
  core. With its gate at vss, kick stayed at 0.36 V and XMS1 fed the core,
  which raised the tail current at ss_cold from 0.45 to 0.67 uA. XMS3 is now
  0.15u by 15u with its gate on ncore, and draws 0.19 uA at tt. With its
  gate on shift it drew 0.05 uA, but settle_ns rose to 207 ns at tt with
  38 units, so it stays on ncore.

1.17 Comparator noise against the SNDR budget
  The first cut's comparator gave 216 uV at ff_hot (noise bench, schematic),
  which the top-plate gain of 0.487 turns into 444 uV at the converter input,
  more than the quantization noise. A .noise run with per-device
  contributions at ff_hot showed the output noise spread over every device
  of both stages, with the first stage's loads (2u by 0.5u, and the
  cross-coupled pair) as large as the input pair, and a Miller capacitor of
  only 6 fF, so the noise bandwidth was about 30 MHz. A sixth of the noise
  power lay below 1 MHz, which is flicker noise of the 4 um2 input pair. The
  pre-amplifier was resized as follows: input pair 12u by 1u, first-stage
  loads and the second-stage PMOS at L = 1u, Miller capacitors 3u by 3u
  (14 fF), and 24 boost tail units in place of 18. The pre-amplifier term
  fell from 199 to 110 uV at ff_hot, the offset sigma from 3.13 to 1.99 mV
  over 30 samples at tt, and the boosted current rose from 26.9 to 35.0 uA at
  tt, inside its 40 uA budget. A 4u by 4u Miller capacitor gained 6 uV more
  and lost the recovery figure at ss_cold, so it was not kept.

1.18 Latch balanced point at ss_cold
  With the latch term taken from .noise at the latch's balanced point (1.13),
  the resized pre-amplifier raised its output level at ss_cold from 0.417 to
  0.430 V, and the latch term went from 91 to 143 uV (171 uV in all). At that
  level and 1.08 V the latch's input pair sits in triode at the balanced
  point, with xm at 18 mV. The second stage's diode loads set the level. The
  table below gives the three sizes tried (noise, preamp and latch benches,
  signoff sim, schematic).

  ==========================  ==========  ==========  ==========
  Second-stage loads          1u, 0.7u    1.2u, 0.9u  2u, 1.4u
  ==========================  ==========  ==========  ==========
  out_cm_v, ss_cold           0.430       0.418       0.393
  out_cm_v, ff_hot            0.324       0.307       not run
  gain_int, ss_cold           23.0        24.8        17.9
  vn_uv, ss_cold              171         126         109
  regen_ns, ss_cold           3.26        3.90        6.37
  ==========================  ==========  ==========  ==========

  The widest loads missed the gain budget of 20 and the latch's 5 ns, so
  1.2u and 0.9u are kept. A fourth try, 1.4u and 1.1u, gave 107 uV and
  4.6 ns at ss_cold, too close to the latch budget.

1.19 Latch noise test input at ff_hot
  With the output level near 0.30 V at ff_hot, the noise bench's second latch
  decided a 1 mV test input low, and the post script rightly refused the
  record. The latch's SR stage loads lm and lp unequally in each of its two
  states, which is worth more than 1 mV there. The test input of that latch
  is now 5 mV, as in the latch bench. It only times the integration, so the
  estimate is unchanged at tt (104.7 against 104.8 uV).

1.20 Pre-amplifier current with en low
  With en low and clk running, the pre-amplifier drew 43 to 96 nA, which the
  first cut put down to the equalize generator's first gate. The clock now
  enters a NOR with enb and the inverted boost, whose output is held at vss
  while either is low, so clock edges are returned to vss. The bench's off
  window, 90 to 120 ns after en fell, still read 60 to 98 nA, and a longer
  run showed the same figure with clk stopped, falling as 1/t. It is the
  discharge of the larger pre-amplifier's nodes after en falls, not the
  clock. The window is now 750 ns after en falls, where the bench gives 1.7
  nA at tt and 1.3 nA at ss_cold. At ff_hot it gives 28 nA, the leakage of
  the 0.13u logic devices at 85 C, against the 10 nA budget. This stays
  listed.

1.21 Junction areas of the kit's MOS lines
  The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when they
  are left out, and take given values as they are. The first cut gave one
  finger's area to multi-finger devices (the 40u ten-finger sampling switch
  had a seventh of its junction). Every MOS line now leaves them out, and
  scripts/make_cdac.py writes none.

1.22 Reset leak at ff, 85 C and 1.08 V
  The reset PMOS still loses 0.26 LSB of top-plate charge at this crossing
  (1.11). To see whether the converter cares, dc and convert were run there
  on the schematic with the resized pre-amplifier, outside CI:

      signoff sim signoff/stillo.toml dc --corner ff_hot --at vdd=1.08 --samples 0
      signoff sim signoff/stillo.toml convert --corner ff_hot --at vdd=1.08

  dc gave max_err_lsb 0.744 (limit 1) and convert 0 failures with max_err_lsb
  0.675 and the top plate between 0.208 and 0.978 V. The loss lands inside
  the codes' 1 LSB, so the block row cdac_charge_lost_low_1v08 stays a
  printed stretch row and is listed.

1.23 Latch noise at the strobe edge
  The balanced point of 1.13 is no bias that the latch passes through while
  it integrates. At ss_cold its input pair sat in triode there (xm at 18 mV),
  so the latch term grew with every change that sped the latch up: 143 uV
  with the pre-amplifier of 1.17, and 1.2 mV at the latch input pair's
  input with a stronger latch tried on the extracted core. The noise bench
  now holds a third latch (Xln) at its state at the strobe edge. Its strobe
  is high, its inputs sit at the pre-amplifier's output level, and xm, xp,
  lm and lp are held near vdda through noiseless 1 kOhm resistors, so the
  input pair is on and saturated and the regenerative pairs are off. The
  post script checks that the input pair carries current and that xm and
  xp sit within 0.25 V of vdda. The free-running latch still gives T. With
  the extracted core of 4.2 (noise, signoff sim), the latch term is 9.9 uV
  at tt, 6.9 uV at ss_cold and 12.9 uV at ff_hot, and vn_uv is 95.6, 91.8
  and 101.7 uV.

1.24 Comparator core at ss_cold once extracted
  With the drawn core extracted, the latch bench at ss_cold first decided
  the -5 mV strobes right and every +5 mV strobe low, with q never
  switching after the strobe at 94.75 ns. The inputs sat at 0.415 V, and xm
  took about 25 ns to fall to where XM3 conducts. A shorter input pair did
  not help, because the kit's NMOS has a higher threshold at L = 0.13u and
  0.18u than at 0.25u or 0.35u. With the widths of the extracted netlist
  edited by hand and run in ngspice, a 12u pair gave 5.9 ns at 0.18u and
  3.9 ns at 0.35u.

  The pre-amplifier's output level was raised instead. XM7 and XM8 are now
  0.6u by 1u and XM7X and XM8X 0.4u by 1u (2/3 of the diode), which moves
  out_cm_v at ss_cold from 0.417 to 0.460 V and keeps gain_int within 20
  to 40 at every corner. XRD is 62 um, which gives an 8.5 ns equalize pulse
  at ss_cold and 4.3 ns at ff_hot on the extracted cell.

  The first latch for the new level had a 12u by 0.35u input pair and
  decided in 4.0 ns at ss_cold, but the noise bench then gave 246, 1207 and
  146 uV at tt, ss_cold and ff_hot. Its latch term grows with the input
  pair's W/L, because the pair sits deeper in triode at the balanced point,
  and falls as the regenerative pair is made stronger. The table below gives
  the extracted runs at ss_cold that set the present sizes.

  ==========  =========  =======  ===========  ========
  Input pair  XM3, XM4   XM5, XM6  noise.vn_uv  regen_ns
  ==========  =========  =======  ===========  ========
  12u/0.35u   1u         1u        1207         3.98
  8u/0.25u    1u         1u        484          4.63
  4u/0.25u    1u         1u        182          6.57
  4u/0.25u    2u         2u        98.9         6.40
  6u/0.25u    4u         2u        99.7         5.12
  8u/0.25u    4u         2u        121.3        4.35
  ==========  =========  =======  ===========  ========

  The latch now has an 8u by 0.25u input pair, an 8u tail, XM3 and XM4 at
  4u, XM5 and XM6 at 2u, a strobe buffer twice as wide, and 2u SR devices
  except the two holding PMOS (1u).

  The pre-amplifier still misses recovery_ok at ss_cold. After the +0.5 V
  overdrive the first stage is left about 15 mV apart when the 2u
  transmission gate opens, and its settling decides the strobe. An earlier
  extracted netlist was edited by hand and run in ngspice. With the
  first-stage switch at 8u and the couplings of eq and eqn to o1m, o1p,
  outp and outm made equal, it passed both overdrives at ss_cold with
  gain_int 23.1, and equal eqn couplings alone were nearly enough. With the
  8u switch and the drawn couplings, both decisions were offset by about
  -4.5 mV at the output. In the present drawing eq couples 0.64 fF to o1m
  against 0.02 fF to o1p and 0.77 fF to outp against 0.36 fF to outm, and
  eqn 0.61 fF to o1m against 0.23 fF to o1p. Every placement tried so far
  that balanced them changed the tracks of o1m and o1p enough to lower
  gain_int to between 2 and 14 (4.3).

  The noise figures of this item were made with the balanced-point latch
  term of 1.13, which 1.23 replaced. The pre-amplifier's recovery at
  ss_cold was then mended in the layout, by mirroring the pre-amplifier
  about its axis and widening the first-stage equalize switch to 6u NMOS
  and 4u PMOS (4.3). The preamp bench then gives recovery_ok 1 at every
  corner and convert at ss_cold gives 0 failures with the largest error
  0.81 LSB (signoff sim, extracted core).

1.25 Latch memory in the SR stage
  With the SR stage at 2u (1.24), the schematic latch held its previous
  decision against a 5 mV input at tt and ff_hot (latch, signoff sim
  --schematic), and needed 20 mV to change state. In each NAND the input
  device sat above the device driven by the other output, so in one state
  its channel was formed down to vss and in the other its source floated.
  lm and lp then carried unequal gate capacitance that followed the stored
  state. The input devices (XMS3, XMS7) now sit at vss, below XMS4 and
  XMS8, so each of lm and lp sees the same load in either state. The
  schematic latch then decides 5 mV at every corner (regen_ns 1.17, 2.13
  and 0.79 ns at tt, ss_cold and ff_hot), and the extracted one too (2.24,
  4.34 and 1.48 ns).

1.26 Floating nodes at the DAC's operating point
  The first DAC block run of the model bench (model/dac.sp) found no
  operating point at tt. Gmin and source stepping failed, the transient
  fallback was slow, and each small-signal run repeated it. In hold, the
  top plate, ref and the bus are joined to the rest only through open
  switches. Each now has 1 GOhm to its usual level, which moves a weight at
  1 MHz by under 1e-4, and the iteration limit of the operating point is
  1000 in place of 100, which ss_cold needed with mismatch.

1.27 Model parameters from an unbiased comparator
  With the comparator in the DAC block run as its load, the operating point
  at ss_cold came out with the beta multiplier at zero current in some
  runs, so the load was an unbiased pair. gain_top read 0.481 in one run and
  0.468 in another of the same seed, and one run gave a gain of -4e11 from a
  failed transient operating point. The comparator's input now has its own
  block run (model/comparator_input.sp), started from the biased state with
  a nodeset and checked by its nbias, and the DAC run is loaded by the
  capacitances it measures: 106 fF from each input to ground and 67 fF
  between them at ss_cold, the latter coupled through the pair's tail. With
  grounded capacitors alone, gain_top read 0.478 against 0.468 with the
  comparator itself. With the pair it reads 0.4684, within 0.05% of it.

1.28 Histogram ramp short of the end codes
  The model's ramp ran from 2 LSB below zero to 2 LSB above full scale, and
  a comparator offset of 1.6 mV, 3.5 LSB at the input once divided by
  gain_top, kept code 0 from ever being hit at tt. The ramp now has 16 codes
  of over-range at each end.

1.29 Parameter named as a cell
  Run by the model bench beside every cell, the sample_switch bench stopped
  on its own .param cdac, the name of the DAC subcircuit. The parameter is
  now c_array.

1.30 Model faults that the SNDR row did not see
  The first model fault gave the MSB section 513 units. With the model's
  parameters at ff_hot, SNDR fell from 57.99 to 57.06 dB only. A step of
  one LSB at mid-scale puts a square wave of 0.5 LSB in phase with the sine,
  and four fifths of its power fall in the signal's own bin, so only its
  harmonics (0.05 LSB^2) count as distortion. Planted next in the
  generator's table as 257 units for bit 8, it was refused by the
  generator's own check of 1023 units, and as an extra unit line in the
  netlist it left SNDR at 55.03 dB at tt and 55.14 dB at ss_cold (worst
  seeds), just above the row. A first estimate of 47.6 dB had scaled the
  extra unit by a seed's bit-0 weight, whose own mismatch made it 3 LSB in
  place of 1. The planted fault is now a port list of the DAC that names
  b7 before b8, so every instance drives the 256-unit section from bit 7;
  with the tt parameters of the model it gives 15.2 dB.

1.31 Strobe gate race not timed
  OpenSTA infers a clock-gating check only where a gate drives a register's
  clock pin, and the strobe gate drives a port. On the first routed
  controller, decide reached the gate 86 ps after the low phase of clk
  closed it, at the fast corner with the derate, and nothing checked it.
  The SDC now puts data checks on the gate's enable inputs, with a
  multicycle of one so that they are judged against the opening and closing
  edges, and the repair after the clock tree added a hold buffer (0.32 ns at
  fast, 0.76 ns at slow). An output delay on the strobe port is refused
  (STA-0441) because the generated clock is defined on that port, so strobe
  is the one output without one.

1.32 Unequal holds under a common-mode kick
  The top plate held about 5.8 pF to ground and ref 2.8 pF, so a charge
  that reaches both comparator inputs alike while they float was frozen as
  a differential step. The boost edge is such a kick, through the gate
  charge of the input pair, and a window bias switched in mid-conversion
  would be another. The ref hold is now eight MIM plates of 21.795 um,
  sized by scripts/make_cdac.py so that ref has the top plate's grounded
  capacitance at the typical corner. The sum takes in the array, the
  attenuation plates, the wire estimates (30 fF on top, 10 fF on ref) and
  the comparator's input to ground as each input sees it (39.6 fF on top
  and 40.5 fF on ref, c_in_top and c_in_ref less c_in_cross from
  model/comparator_input.sp on the extracted core at tt). The capacitance
  between the inputs carries no current under an equal kick and is left
  out. The ref reset switch is now the top plate's (24u NMOS, 16u PMOS at
  0.45u), so both holds also take the same charge when rst_top falls.

  The cdac bench now injects an equal charge into both inputs through two
  1.14 um MIM plates from a 0 to vdd step at cycle 30, while they float,
  and prints the move of top minus ref (kick_diff_uv) against their mean
  move (kick_cm_uv). The table below gives both for the first cut's
  netlist (hand runs of the same bench on the netlist of commit d4da1d7,
  in ngspice with the corner's models) and for the present one (cdac, signoff
  sim, schematic, 2026-12-23), in uV.

  ===================  ======  =======  ======
  Figure               tt      ss_cold  ff_hot
  ===================  ======  =======  ======
  kick_cm_uv, before   663     593      733
  kick_diff_uv, before -432    -388     -479
  kick_cm_uv           441     395      489
  kick_diff_uv         0.18    0.73     -1.93
  ===================  ======  =======  ======

  The differential share of the kick falls from 0.65 to under 0.004, so the
  pedestal of -62 uV at tt that the boost edge left with the first holds
  scales to under 0.4 uV. What is left at ss_cold and ff_hot comes from the
  passive corners. The kit moves the MIM area term by 10% and keeps its
  edge term, and the array of 1.3 um units carries far more edge than the
  ref plates. In hold, model/dac.sp (hand runs, 2026-12-23) gives c_top and
  c_ref of 5.870 and 5.869 pF at tt, 6.413 and 6.435 pF at ss_cold, and
  5.327 and 5.304 pF at ff_hot.

  The cost is given in the table below, from the cdac bench before and after
  the change at each corner (the same runs). The ref hold's MIM grows from
  1866 to 3800 um2, which adds 6% to the converter's MIM, most of which is
  the 28800 um2 of vcm decoupling. The larger ref hold also decouples vcm
  while rst_top is high, so the droop after the full-scale step is smaller.
  The wake figure was already over its 5 mV budget at tt and ss_cold and
  moves by 0.1 mV.

  ===================  =============  =============  =============
  Figure               tt             ss_cold        ff_hot
  ===================  =============  =============  =============
  vcm_droop_mv         47.0 to 44.5   46.1 to 43.7   47.5 to 44.9
  vcm_wake_mv          5.45 to 5.57   7.73 to 7.78   3.31 to 3.45
  iref_conv_ua         9.51 to 9.52   8.91 to 8.92   10.26 to 10.27
  iref_pd_ua           0.064, same    0.044, same    0.098, same
  ===================  =============  =============  =============

  At ff_hot with 1.08 V, charge_lost_lsb_low falls from 0.26 to 0.21 LSB,
  because ref now leaks through the same switch as the top plate. It still
  misses its 0.1 LSB budget (1.11).

1.33 DAC bench load
  The cdac bench loaded top and ref with 20 fF each, while the comparator
  presents about 110 fF at each input, 70 fF of it between the inputs, and
  cdac.gain_top read 0.486 against the model's 0.467. The bench now loads
  the DAC with the pair that model/dac.sp uses, at the values that
  model/comparator_input.sp gives on the extracted core at tt (109.3 fF,
  110.2 fF and 69.7 fF). The pair moves by under 4% over the corners
  (105.7 to 113.2 fF and 67.0 to 72.9 fF), which moves gain_top by about
  0.1%, so one pair serves every corner. With the first holds the bench
  then read 0.4671 at tt. The table below compares the bench with
  model/dac.sp loaded by its own corner's pair, both on the present
  netlist (cdac, signoff sim, and hand runs of model/dac.sp, 2026-12-23).

  =====================  ======  =======  ======
  Figure                 tt      ss_cold  ff_hot
  =====================  ======  =======  ======
  cdac.gain_top          0.4726  0.4727   0.4726
  model/dac.sp gain_top  0.4728  0.4733   0.4721
  difference             0.04%   0.13%    0.11%
  =====================  ======  =======  ======

  gain_top rises from 0.467 to 0.473 with the larger ref hold, because ref
  follows less of the top plate's step through the capacitance between the
  inputs.

1.34 Start-up into the boosted state
  The startup bench held boost low, so it timed only the generator's own
  current. It now raises boost at 16 us, 2 us after en rises with boost
  low, then holds en low from 18 to 20 us with boost high, and meters the
  pre-amplifier's supply.
  settle_boost_ns is the later of the generator's and the pre-amplifier's
  current to reach 2% of its settled value after en rises with boost high,
  settle_core_ns is the former settle_ns, and settle_ns is the later of the
  two. settle_edge_ns is the pre-amplifier's current after a boost edge with
  the bias settled, which is the kick of 1.32. The table below gives the
  figures in ns (startup, signoff sim, bias schematic and pre-amplifier
  extracted, 2026-12-23).

  ===============  =====  =======  ======
  Figure           tt     ss_cold  ff_hot
  ===============  =====  =======  ======
  settle_ns        193.7  218.0    184.3
  settle_core_ns   130.2  157.4    117.8
  settle_boost_ns  193.7  218.0    184.3
  settle_edge_ns   76.6   82.0     74.5
  i_boost_ua       29.0   16.8     43.4
  ===============  =====  =======  ======

  The boosted tail settles about 60 ns after the core, and the startup row
  holds at every corner with 120 ns left on its 340 ns margin, so the bias
  generator is unchanged. The model's wake_ns, taken from settle_ns, now
  includes the boosted tail. After a boost edge the pre-amplifier settles
  in 75 to 82 ns, and the top plate opens half a cycle (31 ns) after that
  edge, so the holds of 1.32 must be equal.

1.35 Delta energy with decisions of equal cost
  The delta-energy stretch row read 0.761 to 0.764 against 0.70, because
  every decision was boosted and the low bias ran for all 16 cycles. The
  pre-amplifier now has three states. With boost high it runs on 25 tail
  units as before, with wbias high and boost low on 10 units (XMT1 and the
  nine XMT3), and with neither high it is idle. The equalize generator runs
  in both deciding states. Idle, only XMT0 (0.5u by 8u, about a sixteenth
  of a unit) stays on, so the first stage stays biased and no node floats.
  Its 0.15 to 0.30 uA replaces the 0.71 to 1.80 uA of the low bias. The
  table below gives the preamp bench (signoff sim, extracted core,
  2026-12-23).

  ==================  ========  ========  ========
  Figure              tt        ss_cold   ff_hot
  ==================  ========  ========  ========
  i_boost_ua          35.5      22.3      51.8
  i_window_ua         17.1      11.3      24.7
  i_low_ua            0.197     0.148     0.298
  i_off_na            7.5       4.9       56.3
  gain_int            26.0      21.0      30.7
  eq_width_ns         6.50      7.73      6.27
  recovery_level_uv   25        25        25
  ==================  ========  ========  ========

  The off current at ff_hot rose from 24 to 56 nA with the window logic,
  the second delay inverter and the window tail switch, each of whose
  0.13u devices leaks 1 to 3 nA at 85 C.

1.36 Equalize width from the passive corner
  The equalize delay was a 62 um rppd resistor into a 150 fF MIM
  capacitor, so the pulse followed the passive corner whatever the
  transistors did (4.00 ns at ff, -40 C, 1.32 V with bcs passives). The
  delay is now MOS-only. XMK2, a 0.3u by 4u NMOS, discharges ckn into the
  gate of XMKC, and two inverters square the edge. The first capacitor,
  3u square, gave 8.9 ns at tt and 10.8 ns at ss_cold on the extracted
  cell, where ckn carries 12 fF of wiring, and gain_int at ss_cold fell to
  17.6. At 2.3u square the pulse was 3.90 ns at ff, -40 C, 1.32 V, so
  2.4u square is kept. The table below gives eq_width_ns from the preamp
  bench at the corners (signoff sim) and crossings (``signoff sim
  crossings/stillo_crossings.toml preamp``), extracted, 2026-12-23.

  ============  =====  ==========  ==========  ========
  Corner        tt     ss_cold     ff_hot      ff_cold
                                               1.32 V
  ============  =====  ==========  ==========  ========
  eq_width_ns   6.50   7.73        6.27        4.13
  ============  =====  ==========  ==========  ========

  At ss, 85 C, 1.08 V the pulse is 10.57 ns and gain_int 17.1 (19.8 with
  the RC delay), because the hot corners are the slowest for a MOS delay.
  At ss, -40 C, 1.08 V with bcs passives the pulse is 7.74 ns, where the
  RC gave 5.8 ns, and recovery_ok is 1 with a recovery level of 100 uV.

1.37 Idle comparator in the block benches
  The first preamp bench with an idle state stopped on a clock edge about
  two cycles into it (timestep too small), and the original pre-amplifier
  did the same once its strobe stopped. The preamp and window benches now
  run with a largest step of 1 ns. A latch strobed while the pre-amplifier
  was idle, with both inputs near vss, was left with q and qb both at
  0.55 V, so both benches strobe only the cycles that decide, as the
  controller does. Before the idle trickle
  of 1.35, the window bench found no operating point at ss_cold with the
  tail off, and it still starts boosted for four cycles.

1.38 Pair trunks beside eq and eqn
  With the nets of the window bias added, the trunk search placed o1m and
  o1p 1.5 um from the axis, next to the eq and eqn trunks. eqn then coupled
  1.08 fF to o1m and 1.72 fF to o1p, and the preamp bench gave recovery_ok
  0 at every corner, with a recovery level of 400 uV (signoff sim,
  extracted). The trunks of both pairs and a vss and vdda shield now sit at
  fixed offsets from the axis, which gave eq 1.68 and 1.76 fF and eqn 0.59
  and 0.62 fF to o1m and o1p, as before the change, and recovery at every
  corner.

1.39 Window noise at six units
  The first window bias had six tail units. On the extracted core its noise
  was 284, 307 and 263 uV at tt, ss_cold and ff_hot (noise bench, signoff
  sim), about 0.7 LSB at the comparator, with an integrated gain of only 7
  to 13, because that current does not settle the first stage and its
  92 fF of wiring in the decision window. Ten units give the figures below
  (``signoff sim signoff/comparator.toml noise``, extracted, 2026-12-23).
  vn_window_uv is made like vn_uv, from the whole output noise divided by
  the integrated gain, which errs high for an amplifier that has not
  settled. vn_window_sinc_uv, the input density through the decision
  window's boxcar, errs low, and both are printed.

  ==================  =====  =======  ======
  Figure              tt     ss_cold  ff_hot
  ==================  =====  =======  ======
  vn_uv               102.6  100.8    104.2
  vn_window_uv        183.1  182.8    174.9
  vn_window_sinc_uv   147.3  154.7    141.6
  gain_window         15.3   11.9     19.4
  ==================  =====  =======  ======

  A window decision that the noise turns only ends the LSB search at code 0
  or 31 of the window, so its error stays within that noise. The latch
  term of vn_window_uv is taken from the latch held at the boosted output
  level.

1.40 Hand-over from window bias to boost
  The window bench (benches/window.sp) runs five short trials of the delta
  schedule on the comparator with both inputs on 5.8 pF holds that open at
  cycle 2.5. 1 LSB of each sign (0.41 mV) is decided at cycles 3.5 and 4.5,
  and after a 0.5 V step at cycle 4.5 the other sign is decided at 5.5.
  With handover 5 (wbias from edge 2 to 5, boost from 5) the decision at
  5.5 comes half a cycle after boost rises, and with handover 4 the
  window-high decision is boosted. Every decision was right with both, at
  tt, ss_cold and ff_hot (``signoff sim signoff/stillo.toml window
  --corner C``, with ``--at handover=4`` for the second, extracted,
  2026-12-23). Across the hand-over with no input, the common mode of the
  two holds moved by -0.40, -0.26 and -0.58 mV and their difference by
  8.8, 7.5 and 10.3 uV at tt, ss_cold and ff_hot, the same with either
  schedule.

  The wider tail adds gate capacitance on nbias. The startup bench gives
  148 ns at tt and 179 ns at ss_cold (signoff sim, extracted), against
  131 and 159 ns before. With the boosted state timed too (1.34), the CI
  run of commit 20eed36 gives 205 to 246 ns, against 400 ns and the
  340 ns stretch bound. The controller takes schedule A (handover 5).

1.41 Energy of each path
  With the window bias and schedule A, delta_ratio reads 0.648 at tt,
  0.661 at ss_cold and 0.645 at ff_hot, and full_uw 37.7 uW at tt against
  38.6 uW before (power, signoff sim, one corner a run, 17:29 to 17:41 UTC
  on 2026-12-23, commit 9c530c1). The table below splits one conversion's
  energy from vdda at tt (1.2 V). The pre-amplifier terms are its bench's
  currents (1.35) times the cycles that each level lasts, the bias
  generator's is the startup bench's i_bias_ua (1.57 uA, CI run of commit
  9c530c1 killed before its faults, at 18:20 UTC) over the microsecond,
  and the last row is what the power bench leaves, which is the latch,
  the DAC's bit drivers and the logic buffers.

  =====================================  ==========  ==========  ==========
  Term, pJ a conversion                  Full        Delta       Cycles
  =====================================  ==========  ==========  ==========
  Boosted pre-amplifier, 35.5 uA         29.29       13.31       11 and 5
  Window bias, 17.1 uA                   0           3.85        0 and 3
  Trickle, 0.197 uA                      0.07        0.12        5 and 8
  Bias generator, 1.57 uA                1.88        1.88        16
  Latch, bit drivers and logic buffers   6.46        5.28
  Power bench, full_uw and delta_uw      37.70       24.44
  =====================================  ==========  ==========  ==========

  The delta path still takes seven decisions, but five of them boosted,
  so the ratio of boosted energy alone is 5/11. Schedule B (boost from
  cycle 4) would add one boosted cycle and give about 0.68.

1.42 Delta bench cut by its time-out
  A clean clone of commit d4da1d7 on this machine (.ci/run, 15:54 to
  17:18 UTC on 2026-12-23, with the helpers' block simulations beside it)
  ended in SIGNOFF FAIL. The delta bench (15.1 us of converter time) had
  not finished at tt after the default 30-minute time-out, so delta_match
  and delta_path gave no value, as on the slower machine where the fault
  was first seen. Each converter bench now has ``minutes = 60``, and the
  benches are cheaper (Section 2), so the delta bench takes about 6
  minutes of CPU time here.

1.43 A coarser step in the DAC bench
  The 2 ns largest step that the converter benches now take was tried on
  the cdac bench at tt too. charge_lost_lsb_low moved from 0.011 to 0.089
  LSB, charge_lost_lsb_high from 0.006 to 0.016 LSB and kick_diff_uv from
  0.18 to -1.6 uV, because the bench reads sub-LSB drifts of a floating top
  plate over 10 us. The cdac bench keeps its 0.5 ns step.

1.44 Offset samples drawn anew
  offset_sigma read 1.52 mV over 30 samples at tt in the CI run of commit
  9c530c1, against 2.23 mV before the window bias. The kit's mismatch
  sections draw for each device in netlist order from the fixed seed, so
  every change of a drawn cell or of the devices ahead of the comparator in
  the netlist makes each sample a new draw of the same distributions. The
  offset bench at tt (``signoff sim signoff/stillo.toml offset --corner tt
  --samples 3``) gave 1.625, 2.521 and 3.699 mV for samples 1 to 3 on
  commit 2a86c2d, before the window bias, and -1.989, -2.366 and 0.292 mV
  on commit 823e9a9, after it, as did the model's seeds 1 to 3 at tt. With
  the bias generator drawn (commit 1880ab7) they were 0.573, -1.892 and
  -1.155 mV, and with the 15-unit window tail and the drawn switch (commit
  ab584c8) 0.373, 1.170 and 2.734 mV. The input pair and its loads did not
  change, and 30 samples give the sigma to about 13%, so the moves of the
  sigma are taken as new draws. The row is a stretch row and is met on
  every draw. The sigma of the present design is in the CI run (README,
  Section 2).

1.45 Linearity at ss_cold
  linearity (dc.max_err_lsb) reads 0.86 LSB at ss_cold in the CI run of
  commit 1d14df7, against 0.61 LSB before the equal holds and the window
  bias. Three of the six inputs, each within 0.3 LSB of a code edge by the
  bench's design (256.3, 511.7 and 967.1 LSB), now give the code above
  (256, 511 and 967 against 255, 510 and 966), and the best-fit line then
  leaves 0.86 LSB at the input of 682.5 LSB. The change is a shift of a
  fraction of an LSB in the converter's offset, as the pedestal moved with
  the equal holds (7.5) and the transient options changed (Section 2). The
  two were not separated by a run, and the row holds at every corner.

1.46 Noise rise with the longer equalize pulse
  The noise row read 98.7 uV at tt and 98.3 uV at ff_hot before the window
  bias and 102.6 and 104.2 uV after it. The noise bench on both designs
  (``signoff sim signoff/comparator.toml noise``, commits 2a86c2d and
  823e9a9, extracted, 2026-12-23) gives the figures below. The
  pre-amplifier's integrated output noise, vn_pre_uv times gain_int, is
  the same within 0.2% at both corners, so neither the window tail on
  nbias, the trickle nor the redrawn trunks added noise. The decision
  window is shorter, because the MOS-only equalize delay of 1.36 gives a
  longer pulse (5.28 to 6.50 ns at tt and 4.05 to 6.27 ns at ff_hot), and
  the integrated gain falls with it. The estimate divides the same output
  noise by a smaller gain.

  ==============  ========  ========  ========  ========
  Figure          tt,       tt,       ff_hot,   ff_hot,
                  before    after     before    after
  ==============  ========  ========  ========  ========
  vn_uv           98.69     102.55    98.27     104.22
  vn_pre_uv       98.28     102.12    97.77     103.69
  gain_int        27.71     26.64     33.32     31.39
  window_ns       25.49     24.20     27.01     24.75
  vn_pre x gain   2723      2720      3258      3254
  ==============  ========  ========  ========  ========

  A shorter pulse would win the noise back, but the pulse is already
  4.13 ns at ff, -40 C, 1.32 V against its 4 ns floor, where recovery
  needs it. The rise is kept. The noise row holds with 2.5 times margin,
  and the SNDR row moved by 0.19 dB at ff_hot.

1.47 Window trip point under mismatch
  The window decisions of a delta conversion are taken at the window bias,
  so under mismatch they trip at a point of their own. The offset bench
  now finds, in one deck and on the same draw, the trip point with the
  pre-amplifier boosted and then at the window bias, each by a binary
  search of twelve decisions, with one idle cycle between them for the
  hand-over. Over 30 samples at tt with the window tail of 10 units (commit
  7228df9, ``signoff sim signoff/stillo.toml offset --corner tt --samples
  30``) the sigma was 1.519 mV boosted, 1.689 mV at the window bias and
  0.325 mV (0.78 LSB at the comparator, 0.416 mV) in their difference, and
  7 of the 30 samples differed by more than 1 LSB, the worst by 1.59 LSB
  (sample 21). The guard of the window leaves 2 LSB for the window's
  offset and noise together, and the offset row takes 1 LSB of it.

  The shares of the difference were separated on the same parts. signoff
  draws mismatch through the kit's mismatch sections, and a device given
  mm_ok=0 takes its nominal values and draws nothing, so the devices after
  it in netlist order get other draws. The bias generator, pre-amplifier
  and latch draw in that order, so the 30 offset decks were run by hand
  with ngspice once more with every latch device at mm_ok=0, which keeps
  each part's bias and pre-amplifier draws. The table below gives the
  sigmas in mV.

  ===================================  =========  ===========  ==========
  Mismatch on                          Boosted    Window bias  Difference
  ===================================  =========  ===========  ==========
  every device (the signoff run)       1.519      1.689        0.325
  bias and pre-amplifier, latch off    1.584      1.789        0.331
  latch alone (other draws)            0.125      0.200        0.077
  ===================================  =========  ===========  ==========

  The full run less the latch-off run, sample by sample, gives 0.097 mV
  for the latch's part of the difference. The latch's own offset (3.32 mV
  at its input) over the integrated gains of 26.64 boosted and 15.30 at
  the window bias (noise bench at tt) gives 0.092 mV. The latch therefore
  carries 6 to 9% of the variance of the difference, and the pre-amplifier
  with the bias generator the rest, because the pre-amplifier's own offset
  moves with its tail current. On the worst samples the latch's part has
  the opposite sign. A lower latch offset or more gain ahead of it could
  not reach the row, so the window current was brought closer to the
  boosted one.

  With extra tail units appended to the extracted pre-amplifier (hand
  runs, the units at mm_ok=0 so that no draw moves), the difference of the
  seven samples above 1 LSB fell to 0.64 of its value with 3 units and to
  0.46 with 5. XMT3 was raised from 9 to 14 units, so the window bias has
  15 tail units against 25 boosted, and the tail row of the pre-amplifier
  grew from 160.9 to 181.0 um (10925 um2, SIGNOFF PASS of
  signoff/comparator.toml on commit 1929245). The redrawn cell draws anew,
  so the samples below are other parts. On that commit the offset bench
  over 30 samples at tt gave 1.627, 1.679 and 0.131 mV (0.32 LSB), and the
  worst difference was 0.81 LSB (sample 20). The window noise at tt fell
  from 183.1 to 136.7 uV and at ss, 85 C, 1.08 V from 293.8 to 214.0 uV,
  and gain_window at tt rose from 15.30 to 20.25. Each extra unit costs
  about 1.1 uA for three cycles of a delta conversion, and the power bench
  gave delta_ratio 0.683, 0.692 and 0.682 at tt, ss_cold and ff_hot with
  the 40u by 80u switch. The model bench at tt (commit 1929245) gave
  edge_diff_lsb 0 on every seed. The figures of the present design are in
  the CI run (README, Section 2).

  ``make edges-mismatch`` runs the window-edge sequence on the transistors
  of five mismatch samples at tt, each with its inputs placed by its own
  first code (anchor 592.5 LSB): 1.1 and 1.5 LSB below and above the kept
  range 576 to 607, first as delta conversions after the anchor and then as
  full searches. On commit 7658aff (2026-12-24, after the fix of 1.50) the
  anchor coded as 599, 589, 592, 596 and 592 on samples 1 to 5. Every edge
  input fell back to a full search and coded as the full search of the same
  input did (574 or 575 below, 608 or 609 above), so max_diff_lsb was 0
  and path_misses 0 on every sample.

1.48 Nyquist SNDR at ss_cold
  The model's SNDR at bin 499 was 50.35 dB at ss_cold, against 57.5 to
  57.8 dB elsewhere, from the sampling switch's resistance (2 kOhm peak at
  ss_cold). The switch was resized to 200u by 400u with its driver (273
  Ohm peak), drawn, and the model was given the DAC's tracking gates as
  well (r_trk, the whole array's gate resistance on a 25 mV grid from an
  AC run of model/dac.sp, and the reset delay of the held input). The
  gates peak at 4981 Ohm near 0.55 V at ss_cold, where both halves of each
  gate have little overdrive, against 32 Ohm at 0 V, and with the model
  bench of commit 7dd1f81 the figure at ss_cold fell to 37.01 dB (56.77 dB
  at tt, 57.67 dB at ff_hot). The gates, not the switch, set it.

  Three attempts were made, each recorded with its runs.

  1. The switch alone at 200u by 400u (commit 7dd1f81): 37.01 dB at
     ss_cold, as above.
  2. Tracking gates 16 times wider (128u by 256u at b9, scaled by weight)
     and the switch at 400u by 800u with its driver doubled: 55.86 dB at
     ss_cold, 57.01 dB at tt and 57.04 dB at ff_hot (model bench on each
     corner). The power bench at tt gave full_uw 41.34 uW against 37.70,
     and delta_ratio 0.679 with the window tail of 10 units. With the 15
     units of 1.47 the ratio would pass 0.70, so this design was not kept.
  3. With the guarded window of 15 units and the 200u by 400u switch, the
     power bench gave delta_ratio 0.70025 at ss_cold (commit 0f6fff8),
     over the row. The switch was brought to 100u by 200u with its driver
     halved (546 Ohm peak at ss_cold), which gave delta_ratio 0.695 at
     ss_cold (commit ab584c8) and 34.74 dB at ss_cold in the model bench
     (run of 02:55 UTC on commit d927ef9, whose offset post script became
     that of 1.49 during the run). This design is kept, and the row is
     listed with 55.86 dB as its best figure.

  The DAC bench does not bear out the whole of the model's gate term. Its
  ramp lag at the five levels spreads over 5.4 ns at ss_cold with the
  200u by 400u switch and over 5.1 ns with the gates of attempt 2, so the
  wider gates barely moved it, while the model's figure moved by 19 dB.
  The model's r_trk comes from an AC run with the top plate open, and the
  bench's lag from a ramp with the top plate reset. Which of the two is
  right near Nyquist at ss_cold was not found, and the row stays listed.
  The same term leaves the model's second harmonic at tt at -76.1 dBc
  (-74.3 dBc without it), against the -66.2 dBc of the transistors in
  review finding F6, so the source of that bow is not found either. A
  64-sample noise-free sine on the transistors at tt, run by hand with a
  deck written for it and not kept, gave -65.4 dBc with the 200u by 400u switch
  (commit 7dd1f81) and -69.5 dBc with the gates of attempt 2 beside the
  same switch, so the gates carry part of the bow on the transistors too.

1.49 Offset search stopped by the comparator's memory
  With the 15-unit window tail, the model bench at ss_cold stopped in the
  offset run of seed 4 (``signoff sim signoff/stillo.toml model --corner
  ss_cold``, commit 0f6fff8 with the resized switch), because two window
  decisions disagreed by 35.3 uV: a 0 at -2057.4 uV came between two 1s at
  -2074.8 and -2092.6 uV, and the post script allowed 20 uV. The deck is
  noise-free, so the disagreement is the trace that each decision leaves
  for the next, which the preamp row allows up to its recovery budget of
  120 uV one cycle after a 0.5 V step. The post script now allows the
  decisions of a search to disagree by up to 50 uV, prints the largest
  disagreement (disagree_uv), and takes the trip point in the middle of
  it. The bracket of a search that agrees must still be under 20 uV. At 35
  uV the trip point moves by 18 uV at most, 0.04 LSB at the comparator.

1.50 Anchor code drained in the mismatch edge bench
  The first ``make edges-mismatch`` run (commit 806d546, 2026-12-24) gave
  max_diff_lsb 4 to 5 and path_misses 2 on each of the four samples that
  finished. The edge inputs of the full searches lay 3.7 mV above those of
  the first pass. The bench keeps the part's own anchor code on a 1 pF
  node with a 1 GOhm DC path, which drained it by 0.6 LSB a microsecond,
  so the later inputs moved against the part's codes. The DC path is now
  1 TOhm.

1.51 Power bench stopped at ff_hot
  In the CI run of commit 7658aff the power bench at ff_hot stopped at
  4.13 us with a time step too small, so delta_energy had no value there
  and the stretch row said so. The same deck, run by hand with ngspice, stopped at the
  same point as it was and with gmin at 1e-13, and ran through with a 1.9
  ns largest step or with rshunt=1e15 (1 fS from every node to ground).
  The shunt is the one that does not move the time points of the whole run
  to dodge one step, and it draws a few pA in all, so the power bench
  carries it. With it the run at ff_hot gives full_uw 59.51 uW and
  delta_ratio 0.684. The other converter benches passed at every corner
  and were not changed.

1.52 DAC bench gain from a 32-unit window
  The DAC bench takes gain_top from the top plate's step when the window
  section switches, and divided it by 32 LSB after the window section had
  become 31 units. In the CI run of commit 7658aff it printed gain_top
  0.458 in place of 0.473, so each of its figures in LSB was 3.2% high and
  its held error at the five levels rose with the level, from 2.1 to 31.4
  LSB at tt. Every cdac row still held. The post script now divides by 31,
  and its test's window step is 31 LSB, so that a gain off by one unit
  fails it.

2 Simulation cost
-----------------

2.1 Baseline
  A clean clone of commit d4da1d7 ran .ci/run once on this machine (8
  cores of an AMD EPYC at 2.45 GHz, empty HOME, CI=true, 15:54 to 17:18
  UTC on 2026-12-23) under /usr/bin/time. It took 84 min 4 s of wall time
  and 298.6 CPU minutes (17764 s user, 152 s system), and ended in SIGNOFF
  PASS for the comparator and SIGNOFF FAIL for the converter, because the
  delta bench ran into its 30-minute time-out (1.42). Block simulations of
  other work ran beside it, with a load average of 9 to 18, so its wall
  time is longer than the machine alone would give. Its CPU time is less
  affected, because the run alone already keeps the eight cores busy, but
  it may be a few percent high, and the three delta runs that were cut
  short would have added to it.

  The table below gives each bench's and fault's share of the run, as the
  sum of its runs' wall times (each from the first command file of its run
  folder to the last file written) over the sum for all runs. The delta
  runs, cut by the time-out, are left out of the sums.

  =====================  ====  ==========  =====
  Bench or fault         Runs  Sum, min    Share
  =====================  ====  ==========  =====
  dc                     8     119.2       24.8%
  model                  3     79.1        16.5%
  power                  3     60.8        12.7%
  convert                3     57.7        12.0%
  wake                   3     56.7        11.8%
  offset                 33    46.2        9.6%
  fault dac_port_order   3     21.4        4.5%
  sleep                  3     11.7        2.4%
  cdac                   4     9.5         2.0%
  fault dac_lsb_swap     1     7.1         1.5%
  every other bench      18    10.4        2.2%
  =====================  ====  ==========  =====

2.2 Changes and their checks
  No row is judged on fewer conversions, corners, seeds or samples. Each
  change to the transient options was checked on the convert bench at tt,
  ss_cold and ff_hot against the run before it, on its codes and paths,
  its printed figures and the top-plate waveform (interpolated on a 0.25
  ns grid over the whole record), as the table below gives. All the runs
  are ``signoff sim signoff/stillo.toml convert --corner C`` of
  2026-12-23.

  ==========================  ===========================================  ==========
  Change                      Convert bench, three corners                 Points
  ==========================  ===========================================  ==========
  xtrtol=7 for the XSPICE     codes and paths the same, max_err within     0.70
  devices (in place of 1)     0.02 LSB, top plate median under 1.4 uV
  vcm network and holds       codes and paths the same, top_min_v 10 to    0.87
  started by .ic, reset at    20 mV higher, because the old runs began
  0.6 us in place of 3.1 us   with vcm still settling (about 30 mV low
                              at 3.1 us by its 1 us time constant,
                              worked by hand), max_err 0.81 to 0.75 LSB
                              at ss_cold
  largest step 2 ns           codes and paths the same, max_err within     0.70
  (from the 0.5 ns tstep)     0.005 LSB, top plate median under 10 uV
  reltol 3e-4 in the          codes and paths the same, max_err within     0.73
  converter benches only      0.02 LSB, top plate median under 6 uV
  window search of the        offset at tt, nominal and samples 1 to 3:    0.88
  offset bench in nine        boosted trip points equal, window trip
  decisions from an eighth    points within 1.3 uV on samples 1 and 2 and
  of the step (in place of    16 uV (0.04 LSB) on sample 3
  twelve from the whole)
  ==========================  ===========================================  ==========

  The last change touches no converter bench and was checked on the offset
  bench instead (``signoff sim signoff/stillo.toml offset --corner tt
  --samples 3`` on commit ab584c8 with and without it, 2026-12-24). The
  window trip point carries the history of its search, and the 16 uV is
  under a sixth of the comparator's noise.

  The last column is the ratio of time points to the run before. Two more
  changes were tried and not kept. KLU in place of the Sparse solver gave
  258 s against 241 s of CPU time on convert at tt, so the solve is not
  where the time goes, and the 2 ns step on the cdac bench moved its
  sub-LSB figures (1.43). The model bench's block runs are operating-point
  and small-signal runs where the figure allows, its offset search takes
  12 decisions on a 0.4 ns step, and its transistor ramp now runs after the
  block runs, so that each bench holds one core (Section 7). The model
  fault is aimed at the short dacmodel bench (7.4). The tails after the
  last code were cut, and each converter bench and the model bench have a
  60-minute time-out.

2.3 Final CI run
  A clean clone of commit 1d14df7 ran .ci/run on the same machine (empty
  HOME, CI=true, 19:07 to 19:28 UTC on 2026-12-23), with nothing else
  running. It ended in SIGNOFF PASS for both configurations and exit 0, in
  20 min 59 s of wall time and 108.8 CPU minutes (6460 s user, 70 s
  system), which is 36.4% of the baseline's 298.6. Its spec group took
  943 s and its faults 238 s. The table below gives the shares as in 2.1.

  =====================  ====  ==========  =====
  Bench or fault         Runs  Sum, min    Share
  =====================  ====  ==========  =====
  dc                     8     18.2        17.3%
  model                  3     17.2        16.3%
  delta                  3     13.1        12.4%
  convert                3     9.3         8.8%
  power                  3     8.3         7.9%
  offset                 33    7.7         7.3%
  cdac                   4     6.0         5.6%
  wake                   3     5.6         5.4%
  fault dac_lsb_swap     1     3.9         3.7%
  edges                  1     3.8         3.6%
  sleep                  3     2.8         2.6%
  every other bench      27    9.6         9.1%
  =====================  ====  ==========  =====

  The run of commit f2c68c1 (19:49 to 20:11 UTC), whose changes after
  1d14df7 are documents, the datasheet script and a shared helper of two
  post scripts, gave the same verdicts and every figure of its report
  equal, in 21 min 33 s and 115.6 CPU minutes (38.7% of the baseline,
  28.2 yardsticks), which shows the run-to-run spread of this machine.

  The longest single run was the model bench at ss_cold, 5.9 minutes, so
  the 60-minute time-outs cover a machine ten times slower on each run. On
  two cores of this machine its CPU time alone would take about 55 minutes.

2.4 CI budget
  The yardstick is the convert bench at tt alone, ``/usr/bin/time signoff
  sim signoff/stillo.toml convert --corner tt`` on a quiet machine. On
  commit 1d14df7 it took 245.6 CPU seconds (19:35 UTC), and on commit
  d4da1d7 585.7 CPU seconds (19:40 UTC). The same run of commit 9c530c1's
  converter had taken 180 s at 19:04 UTC, so this machine's speed moved by
  about a third within the hour, and each figure below is good to that.

  ====================  ==========  ==========  ===========  ==========
  Run                   Wall        CPU, min    Yardsticks   Baseline
  ====================  ==========  ==========  ===========  ==========
  Baseline, d4da1d7     84 min 4 s  298.6       30.6         100%
  Final, 1d14df7        20 min 59 s 108.8       26.6         36.4%
  Budget                            119.4       29           40%
  ====================  ==========  ==========  ===========  ==========

  The budget of a clean-clone CI run is 29 yardsticks of the present
  design: later work measures the yardstick beside its CI on its own
  machine and keeps the CI's CPU time under 29 times it. The baseline's
  yardsticks are counted in its own, slower convert bench.

2.5 CI with the switch and bias drawn
  The CI run of commit 7658aff on a clean clone (empty HOME, CI=true, 03:07
  to 03:55 UTC on 2026-12-24) ended in SIGNOFF PASS for all four
  configurations, in 47 min 26 s and 202.6 CPU minutes. Its power bench
  at ff_hot stopped (1.51) and its DAC bench took the wrong window step
  (1.52), so the run of commit 896efd3 that followed is the one of
  the README. Both ran beside other simulations, with a load average of 8
  to 12 on the 8 cores, so their CPU times may be high by the contention.
  The yardstick beside them took 325.4 and 326.0 CPU seconds (04:02 and
  04:41 UTC), against 245 s on commit 823e9a9, because the extracted
  switch puts each of its 30 fingers into the converter netlist as a
  device of its own. The table below gives both runs against the budget.

  ====================  ==========  ==========  ===========
  Run                   Wall        CPU, min    Yardsticks
  ====================  ==========  ==========  ===========
  823e9a9               25 min 25 s 128.4       31.4
  7658aff               47 min 26 s 202.6       37.3
  896efd3               43 min 25 s 217.7       40.1
  Budget, 326 s                     157.6       29
  ====================  ==========  ==========  ===========

  The run misses the budget, which is listed. The table below gives each
  bench's share of the last run, as the sum of its runs' wall
  times as in 2.1.

  =====================  ====  ==========  =====
  Bench                  Runs  Sum, min    Share
  =====================  ====  ==========  =====
  dc                     8     43.6        18.3%
  model                  3     41.5        17.5%
  delta                  3     29.0        12.2%
  convert                3     22.4        9.4%
  offset                 33    20.0        8.4%
  cdac                   4     18.2        7.6%
  power                  3     16.1        6.8%
  wake                   3     12.7        5.3%
  edges                  1     5.7         2.4%
  sleep                  3     5.4         2.3%
  dacmodel               3     3.8         1.6%
  every other bench      27    19.1        8.0%
  =====================  ====  ==========  =====

  The planted faults' runs are left out of the sums.

  The converter benches grew with the yardstick, so they hold their share
  of it. What grew beyond it is the offset bench, which finds two trip
  points on each of its 33 runs, the model bench, which runs the offset
  bench on its nominal part and five seeds at each corner for both trip
  points, and the DAC bench, whose five levels added 7.5 us to each of its
  four runs. The shorter window search of 2.2 takes back a tenth of the
  offset runs. No row was judged on fewer runs, and no cheaper bench that
  judges the same rows was found in this work.

3 Block benches at corners
--------------------------

The tables of this section were made before the changes of 1.7, 1.8 and
1.10, and keep the figures that led to them. The present design's figures
at tt, ss_cold and ff_hot are in the CI report (build/signoff/stillo/
report.json), and its crossing runs are given after each table.

Each block bench was run once at every corner and at two supply crossings,
ff_hot at 1.08 V and ss_cold at 1.32 V, with
``signoff sim signoff/stillo.toml BENCH --corner C [--at vdd=V]`` on the
schematic. The post scripts under measure/ make every figure from a wrdata
record and exit non-zero when one cannot be made. The block budgets are
stretch rows of signoff/stillo.toml, so they are printed and gate nothing.
Figures in bold miss their budget. The passive corners were not crossed
against the transistor corners.

3.1 cdac
  The table below gives the DAC figures. Charge lost is scaled to the 13
  cycles that a conversion holds the top plate.

  ====================  ======  ========  ========  ========  ========  ========
  Figure                Budget  tt        ss_cold   ff_hot    ff_hot    ss_cold
                                                              1.08 V    1.32 V
  ====================  ======  ========  ========  ========  ========  ========
  charge_lost_lsb_low   0.1     0.015     0.031     0.0017    **0.51**  0.031
  charge_lost_lsb_high  0.1     0.0041    0.0066    0.015     0.014     0.0065
  sample_err_lsb        0.25    0.10      **17.5**  0.16      0.17      0.089
  top_min_v             0.15    0.175     0.184     0.167     0.168     0.183
  top_max_v             1.15    1.014     1.013     1.015     1.016     1.012
  vcm_droop_mv          80      46.3      44.0      47.0      46.3      46.4
  vcm_wake_mv           5       **5.70**  **11.7**  1.40      1.39      **11.8**
  iref_conv_ua          10      9.33      6.91      **13.4**  **13.4**  6.93
  iref_pd_ua            0.1     0.064     0.043     0.099     0.100     0.043
  gain_top                      0.487     0.486     0.489     0.489     0.486
  ====================  ======  ========  ========  ========  ========  ========

  The charge lost at 0.05 V with ff_hot at 1.08 V is the reset PMOS leaking.
  The top plate sits at about 1.0 V there, and the PMOS gate is only about
  80 mV above it at the low supply. At 1.32 V the same corner loses 0.0017 LSB.

  The ss_cold sample error comes from the reset transmission gate. At
  1.08 V and -40 C both halves pass the 0.64 V of vcm after the step with
  little overdrive, so the top plate and the ref hold are still 7.5 mV apart
  when rst_top falls. At 1.32 V the error is 0.09 LSB.

  The wake figure is vcm 500 ns after en rises against its settled value.
  The full-scale step at 2 us lifts vcm by about 45 mV, power-down begins
  2 us later, and the keeper holds vcm where the divider left it (10 to
  16 mV high). After en rises the divider restores it with a time constant
  of about 1 us at tt and 1.5 us at ss_cold.

  The reference current while converting follows the divider's rhigh
  resistors, which are low at ff_hot.

  Rerun with the present reset and divider at ff_hot with 1.08 V (cdac,
  signoff sim): charge_lost_lsb_low 0.26 (open, see 1.11),
  charge_lost_lsb_high 0.058, sample_err_lsb 0.13, vcm_wake_mv 3.3,
  iref_conv_ua 10.23 (open, 0.23 uA over), top plate 0.174 to 1.015 V.

3.2 sample_switch
  The table below gives the switch figures. The track errors are at the
  steepest slope of each -1 dBFS sine and carry no budget.

  =====================  ======  =====  =======  ======  ======  =======
  Figure                 Budget  tt     ss_cold  ff_hot  ff_hot  ss_cold
                                                         1.08 V  1.32 V
  =====================  ======  =====  =======  ======  ======  =======
  ron_max_ohm            2000    109    1921     41.0    79.0    161
  ron_min_ohm                    15.7   18.2     16.0    19.8    12.7
  track_signed_lsb_slow          -0.11  -0.14    -0.11   -0.12   -0.11
  track_signed_lsb_fast          -4.37  -5.13    -4.30   -4.44   -4.31
  =====================  ======  =====  =======  ======  ======  =======

3.3 preamp
  The table below gives the pre-amplifier figures. The boosted-current
  budget holds at tt only. The equalize band of 4 to 12 ns is placed
  around the planned 8 ns.

  ===========  ======  ========  ========  ========  ========  ========
  Figure       Budget  tt        ss_cold   ff_hot    ff_hot    ss_cold
                                                     1.08 V    1.32 V
  ===========  ======  ========  ========  ========  ========  ========
  recovery_ok  1       1         **0**     1         1         **0**
  gain_int     20-40   23.4      21.9      24.1      22.4      23.9
  eq_width_ns  4-12    6.40      8.49      5.22      5.44      7.37
  i_boost_ua   40      26.7      16.1      41.1      36.0      21.5
  i_low_ua     4       1.08      0.60      1.70      1.55      1.38
  i_off_na     10      **48.9**  **38.6**  **81.0**  **68.5**  **47.1**
  out_cm_v             0.354     0.417     0.301     0.294     0.430
  ===========  ======  ========  ========  ========  ========  ========

  At ss_cold the first decision after the +0.5 V overdrive is wrong. The
  single NMOS equalize switch leaves the outputs 12 mV apart while it is
  on. When it opens, the first stage releases the overdrive's memory and the
  output jumps to +186 mV, then decays with a time constant of about 7 ns.
  It is still +11 mV at the strobe, where 0.12 mV should give about -3 mV.
  At 1.32 V the decisions after both overdrives are wrong.

  Rerun with transmission-gate equalize switches (preamp, signoff sim):
  recovery_ok 1 at ss_cold and at tt, gain_int 21.5 and 23.3, eq_width_ns
  9.0 and 6.6. The 1.32 V crossing was not rerun.

  The off current is almost all the running clock. The same deck at tt,
  run outside signoff with clk stopped and both inputs at 0 V while en is
  low, gives 5.7 nA, and 45 nA with clk running. The clock edges reach the equalize generator's first gate,
  whose output is restored from the pre-amplifier's supply.

3.4 latch
  The table below is of the first latch and of the first bench, which
  drove a 5 mV input of alternating sign at the tt pre-amplifier output
  common mode (0.355 V) through 10 kOhm, with the strobe at 16 MHz through
  50 Ohm. Its last row gives runs with the input level set to each
  corner's own out_cm_v. The present latch and bench are in 1.12.

  ================  ======  ====  ========  ======  ======  =======
  Figure            Budget  tt    ss_cold   ff_hot  ff_hot  ss_cold
                                                    1.08 V  1.32 V
  ================  ======  ====  ========  ======  ======  =======
  decide_ok         1       1     **0**     1       1       **0**
  regen_ns          5       2.69  none      1.12    1.23    none
  regen_ns, own cm  5             **7.29**  1.60            4.52
  ================  ======  ====  ========  ======  ======  =======

  At ss_cold with 0.355 V at its inputs the latch never resolves a negative
  input, so no regeneration time can be made. At the ss_cold common mode of
  0.417 V it decides right but takes 7.29 ns against the 5 ns budget. The
  NMOS input pair (2 um by 0.25 um) has little overdrive at that common
  mode and a threshold of about 0.35 V at -40 C.

4 Layout
--------

The comparator core is drawn by scripts/layout_comparator.py (make layout)
with the kit's PCells from SG13_dev. It writes build/gds/preamp.gds and
build/gds/latch.gds and the pictures doc/layout_preamp.png and
doc/layout_latch.png. Both cells are checked by signoff/comparator.toml.

4.1 Drawing
  Devices are placed in rows, NMOS and PMOS apart, each device with its own
  active and a poly bar across its gates that is contacted beside the
  active. Every source, drain and gate is brought up on Metal2 to a channel
  of Metal3 tracks above its row. Nets that reach more than one row are
  joined by a Metal4 trunk near the middle of their pins, and the trunks of
  a differential pair are placed as mirror images about the pair's mean pin
  position. Every port and the probed inner nets (eq in preamp, xm, xp, lm
  and lp in the latch) are labelled on that Metal3 or Metal4 in the top
  cell. The inner labels keep their names in the extracted netlists and do
  not become ports.

  The analog rows of both cells are mirrored about the cell axis. Each
  device of the right half is the flipped image of one on the left, with
  the nets of each differential pair exchanged (o1m and o1p, outp and outm,
  inp and inm in the pre-amplifier, and lm and lp, xm and xp, q and qb, ns1
  and ns2 in the latch). Switches and buffers that serve both halves (the
  pre-amplifier's tail and equalize switches, the latch's strobe buffers
  and tail) are split into one unit or group of units for each half, so
  both halves carry the same tracks. The Miller capacitors are mirrored
  too, with the bottom-plate contact of XCC2 on its right.

  Every analog channel has a fixed track order in which the members of each
  pair lie next to each other or with one vss or vdda shield track between
  them. In these channels every Metal2 riser of a pair reaches the higher of
  the pair's two tracks, so both nets carry the same length of Metal2. The
  trunk of a self-symmetric net (clkl in the latch) is on the axis. The eq
  and eqn trunks of the pre-amplifier both cross its NMOS row, so they are
  placed 0.3 um to the left and right of the axis, with a vss and a vdda
  trunk 0.9 um out, the outp and outm trunks 1.6 um out and the o1m and o1p
  trunks 3.0 um out (1.38). The equalize generator and the logic buffers
  are placed in rows of their own below the tail mirror, and the other
  channels share their tracks among nets whose spans do not meet.

  Substrate taps (ptap1) and n-well taps (ntap1, 1 um square) are placed at
  the ends of every row and between groups of devices, never inside a
  matched row, so no active is more than about 16 um from a tap. Each PMOS
  row sits in one n-well tied to vdda, and vss is the only net that taps the
  substrate.

  The matched devices are split into equal parallel units. The pre-amplifier
  groups have shorted dummies at their ends (gate, drain and source on vss,
  or on vdda for PMOS), which LVS drops. The arrangement of each group is
  given in the table below.

  ============================  ===================  ==============================
  Devices                       Units                Order in the row
  ============================  ===================  ==============================
  preamp XM1, XM2               4 of 3u x 1u each    D ABBA BAAB D
  preamp XM3, XM4, XM3X, XM4X   4 each, l = 1u       D ABBA CDDC DCCD BAAB D
  preamp XM5, XM6               2 of 1.5u x 1u each  ABAB
  preamp XME1, XME1P            4 of 1.5u, 2 of 2u   two and one in each half
  preamp XMT2, XMT3, XMT1       24 + 9 + 1 of 2u/2u  XMT1 in the middle of XMT3
  latch XM1, XM2                2 of 4u x 0.25u      ABAB, right half flipped
  latch XMT                     2 of 4u x 0.13u      one in each half
  latch XMB1 to XMB4            2 each, half width   one in each half
  ============================  ===================  ==============================

  The Miller capacitors are placed in the top row. A capacitor's top
  plate is brought out on TopMetal1 to a Metal5 island beside it, and its
  bottom plate is contacted in the Metal5 margin.

4.2 Results
  The results below were taken with ``signoff run signoff/comparator.toml
  --only drc,lvs,pex,faults`` on the latch of 1.24 and the mirrored
  pre-amplifier of 4.3. Density and antenna rules were not run. Devices are
  counted by netgen before parallel units are merged.

  ======================  ============  ==========
  Figure                  preamp        latch
  ======================  ============  ==========
  DRC violations          0             0
  LVS devices and ports   60 and 10     29 and 6
  Area                    8237 um2      1060 um2
  Wiring capacitance      673 fF        234 fF
  ======================  ============  ==========

  The block benches of signoff/stillo.toml simulate these extracted cells.
  The table below gives their figures, each from ``signoff sim
  signoff/stillo.toml BENCH --corner C`` (offset with --samples 0). The
  i_boost_ua budget holds at tt only.

  ==================  ==========  ========  ========  ========
  Figure              Budget      tt        ss_cold   ff_hot
  ==================  ==========  ========  ========  ========
  latch.decide_ok     1           1         1         1
  latch.regen_ns      5           2.32      4.46      1.56
  preamp.recovery_ok  1           1         1         1
  preamp.gain_int     20 to 40    27.1      20.6      32.7
  preamp.eq_width_ns  4 to 12     5.28      7.87      4.05
  preamp.i_boost_ua   40          36.5      23.5      52.8
  preamp.i_low_ua     4           1.21      0.71      1.80
  preamp.i_off_na     10          1.54      1.03      **24.2**
  preamp.out_cm_v                 0.423     0.459     0.398
  noise.vn_uv         150         98.7      102.9     98.3
  offset.vos_mv       3           -0.001    0.000     -0.001
  ==================  ==========  ========  ========  ========

  The offset bench was not run with samples on this layout. With the
  previous pre-amplifier, 30 samples at tt gave a sigma of 1.77 mV against
  3 mV. The off current at ff_hot was already 22.5 nA with the pre-amplifier
  as it was before 1.24. The convert bench (``signoff sim
  signoff/stillo.toml convert --corner C``) gave no failure in nine
  conversions at ss_cold, with a largest error of 0.81 LSB (conversion 7,
  the fallback at 0.450 V after the full-scale input), and none at tt
  (largest error 0.42 LSB). It was not run at ff_hot. Crossings of
  the supply were not run.

  The extracted latch has 19.2 fF of wiring on lm against 19.5 fF on lp,
  13.4 fF on xm against 13.6 fF on xp and 31.5 fF on q against 31.7 fF on
  qb, and clkl (45.3 fF) couples 0.8 to 0.9 fF to each of lm, lp, xm and
  xp. The pre-amplifier has 92.1 fF of wiring on o1m against 92.6 fF on
  o1p and 34.0 fF on outp against 35.4 fF on outm. Its couplings to the
  differential nets are given in the table below, in fF. The equalize
  generator (ck, ckrc, ckd and ckx) couples to none of them.

  ======  ======  ======  ======  ======
  Net     o1m     o1p     outp    outm
  ======  ======  ======  ======  ======
  eq      1.74    1.77    1.36    1.15
  eqn     0.59    0.62    1.40    1.04
  ena     0.88    0.88    0.13    0.11
  o1m             13.4    3.90    0.35
  o1p     13.4            0.37    3.89
  ======  ======  ======  ======  ======

  The eq and eqn trunks sit 0.3 um either side of the axis next to XME2,
  which is the likely source of the remaining difference on outp and outm.
  It was not traced further.

  The planted fault tests/faults/comparator_gate_swap.patch wires the gate of
  one input unit to inm. ``signoff run signoff/comparator.toml --only
  faults`` reports it caught by lvs:preamp.

4.3 Failures met
  The estimated wire loads (Cw lines) were refused by LVS as ideal
  elements, and were removed from the preamp and latch schematics.

  The first placement put a tap after every four or five devices, which
  split the ABBA rows of the input pair and the loads at uneven points
  although DRC and LVS passed. Taps are now placed between groups only.

  Metal3 notches of 0.01 um (M3.b) appeared where a trunk's via landing sat
  0.3 um from a pin's landing on the same track. Trunks are now placed on a
  pin, and every Metal2, Metal3 and Metal4 wire is as wide as a landing
  (0.29 um), so no notch can form.

  A track that held one pin and a trunk on the same spot was under the
  Metal3 minimum area (M3.d). Tracks now run 0.3 um past their end pins.
  The Via1 landings on the 0.3 um devices were under the Metal1 minimum area
  (M1.d) and were widened to 0.32 um. The lone Metal3 and Metal4 landings in
  the capacitor via stacks (M3.d, M4.d) are 0.4 um square.

  The kit's cap_cmim PCell draws its TopMetal1 0.74 um narrower than the
  capacitor, which is under the 1.64 um minimum (TM1.a) for the 2 um Miller
  capacitors of the first cut. The top plate connection is a 1.64 um
  TopMetal1 strip drawn over the plate, which covers it.

  After the resize, the 3 um second-stage PMOS made the PMOS row's n-well
  taller than 3 um. The kit's full deck then grows a buried layer inside the
  n-well, which met the n-taps' own nBuLay in slivers under 1 um (NBL.a).
  XM5 and XM6 are drawn as two parallel units of 1.5 um each, so the
  n-well stays under 3 um.

  With the noise bench's second latch, the first extracted latch decided lm
  high for every input step tried, from -5 mV to 20 mV. Its clkl wiring coupled
  2.7 fF to lm against 0.6 fF to lp and 3.0 fF to xm against 0.6 fF to xp,
  so the strobe edge itself set the decision. The latch was then mirrored.
  The first mirrored latch had an ABBA ABBA input pair and resolved too
  slowly at ss_cold (lp - lm was 0.17 V at the end of the run), because the
  interdigitated pair spread xm and xp across the row and lm carried 25 fF.
  The pair is now ABAB in two units a side, with XM3, XM4, XMS3 and XMS7
  next to it, which brought lm to 19 fF and xm to 12 fF.

  A mirrored pre-amplifier was also tried. It balanced o1m and o1p within
  1 fF but ran every net across the whole row, and coupled eq and eqn to o1p
  by 11 and 13 fF against 2.7 and 0.9 fF to o1m. The noise bench then gave
  an integrated gain of 9.4 at tt and of the wrong sign at ff_hot, so that
  placement was dropped.

  The latch of the first extraction at ss_cold (latch bench, 5 mV) needed
  about -3 mV to decide low. Only the strobe buffers differed between its
  halves, so the clkl track ran from the right end to the axis over the lp
  and xp risers, and the lp and xp risers were longer than the lm and xm
  ones because their tracks sit one place higher. That left 21.1 fF on lp
  against 20.3 fF on lm. The strobe buffers are now split between the
  halves and a pair's risers all reach the higher track, which brought the
  two within 0.3 fF. The qb track also lay next to stb in the PMOS channel
  (4.6 fF), and a vdda shield and a vss shield now separate q and qb from
  stb, ns1 and ns2.

  Shield tracks between lm and lp and between q and qb were tried. With the
  risers of each pair reaching the higher track they still crossed each
  other, so lm rose to 23.9 fF and regen_ns at ss_cold from 5.00 to 5.20 ns,
  and the shields were dropped.

  The 8u first-stage switch of 1.24 was drawn as one two-finger NMOS and four
  PMOS units. The longer rows changed the shared tracks so that ckrc
  coupled 5.7 fF to outm and o1m to o1p 27 fF, and gain_int at ss_cold fell
  to 2.2. A fixed track order for o1m, o1p, outp and outm in the preamp
  rows gave 9.2, and o1m, eqn and o1p on fixed tracks in the PMOS row gave
  13.7 with eqn balanced within 0.1 fF. Three other orders of the
  equalize switches within their groups gave 13.5, 17.1 and 21.7, and none
  passed recovery. The 2u switch and the shared tracks were kept at that
  stage.

  The pre-amplifier was then mirrored like the latch, with the equalize
  generator, the logic buffers, XRD and XCD moved to rows of their own below
  the tail mirror, and an 8u transmission gate in the first stage. In the
  first build the second-stage NMOS sat at the outer ends of the NMOS row,
  so outp and outm ran the whole row and carried 89 fF each. The eqn trunk
  was one pitch right of the axis and coupled 2.41 fF to o1p against 1.50 fF
  to o1m, and XCC2 had its bottom-plate contact on the same side as XCC1.
  The preamp bench gave recovery_ok 0 at tt and ss_cold and gain_int 20.2 at
  ss_cold. XM7, XM7X and XME2 were moved next to the axis, XCC2 was flipped,
  and eq and eqn were placed 0.3 um either side of the axis.

  Two n-well taps side by side on the axis of the PMOS row were 0.12 um
  apart in their buried layer (NBL.b). The PMOS row has one tap on its axis.

  Rows were centred only in a block with a net on the axis, so after the
  change above the analog rows were left-aligned and their own axis was
  12 um from the trunks of eq and eqn and from the axis of the o1m and o1p
  trunks. o1m coupled 14.0 fF to outp against 7.7 fF from o1p to outm, and
  ss_cold gave recovery_ok 0 and gain_int 17.2. Rows are now centred in a
  block with nets beside the axis too.

  With the rows centred and the 8u gate, the preamp bench recovered at tt
  and ss_cold, but gain_int at ss_cold was 19.7 against 20 because of the
  wider mirrored rows (o1m carries 92 fF against 67.5 fF before). XME1P was
  reduced to 4u, which gave 19.9, and XME1 to 6u, which gave 20.6 with
  recovery kept. At the 0.55 V of the first stage at ss_cold the PMOS half
  of the gate carries little current, so the NMOS sets the on resistance.

4.4 Extraction notes
  The pre-amplifier holds no resistor since the equalize delay became
  MOS-only (1.36). The poly delay resistor it had extracted with a body net
  of its own, 13 fF to vss and no device, and no substrate tap beside it.
  The bias generator's rppd resistor (4.5) extracts the same way although a
  substrate tap strip runs beside both of its heads: its body is a net of
  its own with 26.7 fF to vss and no device. The floating body is therefore
  the extractor's, and not a missing tap. The noise deck includes
  spice/comparator.sp, which signoff simulates from its schematic, beside
  the extracted preamp, latch and bias generator.

4.5 Bias generator
  The bias generator is drawn by scripts/layout_bias.py (make layout) and
  checked by its own configuration, signoff/bias.toml, which runs DRC, LVS,
  the extraction and the startup bench on the extracted cell at tt, ss_cold
  and ff_hot. Its one row is settle_core_ns of the bias generator alone
  (at most 300 ns).

  The netlist was changed to the drawn form first. XMN2 is four 1u by 2u
  units and XMH two, each the size of the core's XMN1 and XMR, and the
  rppd resistor is 32 strips (b = 31) of 0.5 um by 11.05 um. The estimated
  wire loads (Cw lines) are gone, because LVS refuses ideal elements and the
  extraction now carries the wiring.

  The resistor lies at the bottom of the cell with both heads facing a
  substrate tap strip above it. The core row places the four XMN2 units two
  on each side of XMN1, with dummies at the ends, so XMN1 sees the same
  surroundings as the mirror it sets. The output row places the two XMH
  units about XMR on one gate bar, with dummies. The PMOS mirror (XMP1 and
  XMP2) has dummies that share its sources. The enable buffer, start-up and
  clamps take a row of their own between the two NMOS rows, and shared
  diffusion joins devices in series. The cell is 21.98 um by 24.15 um
  (530.7 um2), and carries 62.6 fF of wiring. ``signoff run
  signoff/bias.toml`` on commit fbb33a6 ended in SIGNOFF PASS, with 27
  devices and 4 ports matched and settle_core_ns at 138.6, 168.9 and 123.8
  ns at tt, ss_cold and ff_hot.

  A first drawing with a Metal2 track channel above each row passed DRC
  and LVS at 24.5 um by 39.9 um (977.6 um2, 75.4 fF of wiring). It was
  redrawn with shared diffusion and via stacks over the devices. The table
  below gives the extracted capacitance of the core nodes against the
  estimated wire loads of the schematic, in fF.

  ======  ========  ==============  ==========
  Net     Estimate  First drawing   As drawn
  ======  ========  ==============  ==========
  nbias   5         6.08            3.26
  pgate   3         5.80            5.01
  ncore   2         10.55           9.58
  shift   2         7.28            3.42
  ======  ========  ==============  ==========

  The startup bench of the converter configuration (``signoff sim
  signoff/stillo.toml startup --corner ss_cold``) gives a settle_ns of
  245.6 ns on the schematic (commit 823e9a9), 237.2 ns with the first
  drawing (commit 1880ab7) and 275.9 ns as drawn (commit f3b6a40, with the
  resized switch), against 400 ns and the 340 ns of the startup_margin row. The
  core settles in 178.9, 185.3 and 180.5 ns on the three, and the later
  figure is the boosted state after the boost edge, where nbias carries
  3.3 fF against 6.1 fF before. The dip of nbias at the boost edge was not
  compared between the two drawings.

4.6 Sampling switch
  The sampling switch is drawn by scripts/layout_sample_switch.py and
  checked by signoff/sample_switch.toml, whose one row is the main gate's
  largest resistance over 0 to 0.9 V at ss_cold (at most 2 kOhm). The
  transmission gate, 100u of NMOS in 10 fingers and 200u of PMOS in 20, all
  at 0.13 um, stands between a vin spine and a vs spine joined to the
  fingers by Metal2 combs. Its three-inverter driver (XMI1 3u/6u, XMI2 and
  XMI3 8u/16u) sits beside it and feeds each gate bar on Metal3. The cell is
  583.5 um2 with 85.5 fF of wiring (``signoff run
  signoff/sample_switch.toml`` on commit ab584c8, SIGNOFF PASS, 546 Ohm at
  ss_cold), against 903.9 um2 and 155.9 fF at 200u by 400u.

  The switch was 40u by 80u (2 kOhm peak at ss_cold). It was resized to
  200u by 400u (273 Ohm) for the Nyquist SNDR, and then to 100u by 200u,
  because the guarded window's tail left no room for its driver in the
  delta-energy row at ss_cold (1.48). Its channel charge stays outside the
  sampled charge: the top plate is released before sample falls, so the
  DAC bench's held error carries none of it, while the switch bench, which
  holds each level behind the switch alone, carries all of it.

  The tables below give the held error against the input at five levels,
  in LSB at the input, before the resize (the switch of commit a778255 on
  its schematic, with the present benches, run in a copy of that commit)
  and as drawn (CI run of Section 2.3).

  ==================  =======  =======  =======  =======  =======  =======
  switch bench, LSB   0.05 V   0.25 V   0.45 V   0.65 V   0.85 V   Spread
  ==================  =======  =======  =======  =======  =======  =======
  before, tt            -5.38    -0.97     3.08     3.96     9.14    14.53
  drawn, tt            -12.78    -4.53     2.99     0.62     5.88    18.65
  before, ss_cold       -2.68     1.60     5.09     3.36     7.04     9.72
  drawn, ss_cold        -7.51     0.60     7.41     1.31     3.44    14.92
  before, ff_hot        -7.60    -3.72     0.45     4.02    11.09    18.69
  drawn, ff_hot        -16.93    -9.84    -2.29    -0.28     8.14    25.07
  ==================  =======  =======  =======  =======  =======  =======

  ==================  =======  =======  =======  =======  =======  =======
  DAC bench, LSB      0.05 V   0.25 V   0.45 V   0.65 V   0.85 V   Spread
  ==================  =======  =======  =======  =======  =======  =======
  before, tt             0.28     0.21     0.19     0.19     0.19     0.09
  drawn, tt              0.26     0.20     0.19     0.19     0.18     0.08
  before, ss_cold        0.08     0.04     0.01    -0.01     0.02     0.09
  drawn, ss_cold         0.08     0.03     0.01    -0.01     0.02     0.09
  before, ff_hot         0.73     0.64     0.59     0.55     0.50     0.23
  drawn, ff_hot          0.70     0.60     0.54     0.51     0.46     0.24
  ==================  =======  =======  =======  =======  =======  =======

  The switch bench also gives the energy drawn by the driver for one
  sample and the input capacitance with the switch open and closed, which
  the source driving vin must carry. The table below gives them at every
  corner and crossing, from the CI run and from ``signoff sim
  crossings/stillo_crossings.toml sample_switch --corner C`` on commit
  ab584c8.

  ==============  ===========  ===========  ===========
  Corner          Driver, pJ   Open, fF     Closed, fF
  ==============  ===========  ===========  ===========
  tt                     0.62          219          414
  ss_cold                0.47          223          402
  ff_hot                 0.95          215          436
  ss_hot_1v08            0.49          225          409
  ss_cold_1v32           0.72          218          409
  ff_hot_1v08            0.56          219          440
  ff_cold_1v32           0.82          213          417
  ss_cold_bcs            0.47          223          402
  ff_hot_wcs             0.95          215          436
  ==============  ===========  ===========  ===========

5 Crossings
-----------

Every block bench was run once at six crossing corners with ``make
crossings``. The target runs ``signoff sim crossings/stillo_crossings.toml
BENCH --corner CORNER`` for each bench and corner, two at a time and each in
its own folder under build/crossings, and writes every printed figure to
build/crossings/summary.txt. The configuration lies outside signoff/, so CI
does not run it. It uses the decks and post scripts of the sign-off
configuration and its drawn comparator core (make layout runs first),
takes its budgets from the rows there and gives the offset bench one
nominal run without mismatch. The sleep bench is a converter bench and is
not run.

The corners are given in the table below. The supply and temperature
crossings keep the passives of their transistor corner, as ss_cold and
ff_hot do. The passive crossings keep the supply and temperature where
their transistor corner is hardest, because slow transistors at -40 C and
1.08 V have the least overdrive and fast ones at 85 C and 1.32 V leak and
draw the most. Only the passives then differ from ss_cold and ff_hot.

============  ===  ======  ======  ========
Corner        MOS  Temp    vdd     res, cap
============  ===  ======  ======  ========
ss_hot_1v08   ss   85 C    1.08 V  wcs
ss_cold_1v32  ss   -40 C   1.32 V  wcs
ff_hot_1v08   ff   85 C    1.08 V  bcs
ff_cold_1v32  ff   -40 C   1.32 V  bcs
ss_cold_bcs   ss   -40 C   1.08 V  bcs
ff_hot_wcs    ff   85 C    1.32 V  wcs
============  ===  ======  ======  ========

A budget applies at every crossing, including those set at ss_cold alone
(sample_switch_ron, latch_regeneration). Rows held at tt alone
(preamp_boost_current) and rows over mismatch samples (offset_sigma) are
left out. Where a figure has a stretch budget and a locked row, the table
gives the tighter bound. The table below gives the figures that carry a
budget, and the window noise, from the run of ``make crossings`` on the
circuits of commit 9c530c1 (window bias, MOS-only equalize delay, equal
holds, comparator core extracted), from 17:36 to 18:06 UTC on 2026-12-23
with other simulations beside it. Figures in bold miss their budget.

====================  ========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                Budget    ss_hot      ss_cold     ff_hot      ff_cold     ss_cold     ff_hot
                                1.08 V      1.32 V      1.08 V      1.32 V      bcs         wcs
====================  ========  ==========  ==========  ==========  ==========  ==========  ==========
charge_lost_lsb_low   0.1       **0.2267**  0.0308      **0.2121**  **0.1277**  **0.1187**  **0.2429**
charge_lost_lsb_high  0.1       0.035       0.00621     0.05357     0.01909     0.02562     0.001771
sample_err_lsb        0.25      0.0781      0.08576     0.1257      0.102       0.1001      0.06191
top_min_v             0.15 min  0.1872      0.1844      0.1815      0.1786      0.1798      0.1861
top_max_v             1.15      1.006       1.004       1.008       1.006       1.006       1.006
vcm_droop_mv          80        43.69       44.58       44.41       44.93       43.89       44.56
vcm_wake_mv           5         **7.96**    **7.713**   3.467       3.446       3.534       **7.75**
iref_conv_ua          10        8.776       8.949       **10.25**   **10.45**   **10.39**   8.812
iref_pd_ua            0.1       0.05781     0.04368     0.09879     0.07387     0.07386     0.05777
ron_max_ohm           2000      325.8       160.7       79.02       50.7        1921        41
gain_int              20-40     **17.14**   28.13       26.12       38.19       23.35       27.3
recovery_ok           1 min     1           1           1           1           1           1
recovery_level_uv     120       25          25          25          25          100         25
i_low_ua              4         0.2085      0.1767      0.2703      0.2005      0.1582      0.2793
i_off_na (preamp)     10        8.296       5.102       **44.88**   8.426       4.272       **55.94**
eq_width_ns           4-12      10.57       5.437       7.674       4.127       7.737       6.265
regen_ns              5         2.621       2.937       1.818       2.252       3.928       1.657
decide_ok             1 min     1           1           1           1           1           1
settle_ns             340       196.8       115         176.9       125.2       191.7       235.1
vn_uv                 150       **154**     82.02       112.5       69          92.19       115.7
vn_window_uv          none      293.8       139.9       197.4       113.7       146         209.7
vos_mv                3         -0.02038    -0.004571   -0.01338    -0.004636   -0.01156    -0.01311
====================  ========  ==========  ==========  ==========  ==========  ==========  ==========

The bias generator draws 1.14 to 1.99 uA and 0.07 to 10.6 nA with en low
at the crossings. The boosted pre-amplifier current, whose budget holds at
tt, is 45.3 uA at ff_hot_1v08 and 44.0 uA at ff_hot_wcs.

Charge lost at 0.05 V misses at every 85 C crossing, where the reset PMOS
leaks as in 1.11, and also at -40 C with bcs capacitors (ss_cold_bcs and
ff_cold_1v32), where leakage is small. With wcs capacitors at -40 C
(ss_cold_1v32) it is 0.031 LSB, so a charge that does not scale with the
array is the likely cause at the cold crossings. This was not examined
further. The vcm wake figure misses wherever the resistors are wcs, and
the reference current wherever they are bcs, as at the corners of 3.1.

Recovery is now a level at every crossing (25 uV, and 100 uV at
ss_cold_bcs, against the 120 uV of preamp_recovery_level), and the first
decision after either overdrive is right everywhere, where the first
drawn core's RC equalize delay missed at ss_cold_bcs. The MOS-only delay
of 1.36 is longest at ss, 85 C, 1.08 V (10.6 ns), which leaves the least
integration time there, so the gain is 17.1 against the 20 to 40 budget
and the boosted noise estimate 154 uV against the 150 uV stretch bound
(the noise row is 260 uV). The window noise there is 294 uV, 0.72 LSB
at the comparator. The pre-amplifier's off current misses at ff and 85 C
with either supply (1.20 and 1.37). Each of these is listed in
signoff/pending.

The target also runs convert and dc at ss_cold_bcs, where the slow
crossings have their shortest equalize pulse. They took 7.5 and 5.4 minutes
there with other simulations beside them, so no other crossing runs them, and their
time-out is an hour. The same run gave the figures below.

========================  ======  ==============================
Figure                    Value   Crossing
========================  ======  ==============================
convert.failures          0 of 9  ss_cold_bcs
convert.max_err_lsb       0.56    ss_cold_bcs
dc.max_err_lsb            0.34    ss_cold_bcs
startup.settle_ns         235     ff_hot_wcs, worst, boosted
cdac.kick_diff_uv         -4.3    ff_cold_1v32, worst
========================  ======  ==============================

The run before the window bias (``make crossings``, 16:19 to 16:40 UTC,
first drawn core with its RC equalize delay, equal holds) gave 0 failures
and 0.81 LSB on convert and 0.79 LSB on dc at ss_cold_bcs, although the
preamp bench's recovery_ok missed there.

6 SNDR budget
-------------

Before the model existed, the SNDR row was checked against a budget of noise
terms referred to the converter input and added in power. Section 7 compares
it with the model. The signal is a
-1 dBFS sine, 0.401 V peak or 284 mV rms, so 55 dB allows 506 uV rms in
all. The table below gives each term in uV rms at each corner and the SNDR
that their sum leaves.

=========================  =====  =======  ======  ==========================================
Term                       tt     ss_cold  ff_hot  Source
=========================  =====  =======  ======  ==========================================
Quantization               254    254      254     LSB/sqrt(12), LSB = 879 uV
Comparator noise           203    212      202     noise.vn_uv on the extracted core divided
                                                   by cdac.gain_top (0.486, 0.485, 0.487)
kT/C                       96     85       105     top plate sqrt(kT/(a C)) with C = 2.81 pF
                                                   of sampling units, and the 2.8 pF ref hold
                                                   sqrt(kT/Cref)/a
Capacitor mismatch         108    108      108     0.77% unit sigma (the kit's 1% over
                                                   sqrt(1.69 um2)) times sqrt(1023)/2 LSB
Track error                71     86       70      sample_switch.track_err_lsb_slow as a
                                                   sine amplitude, an upper bound
Sum                        363    368      364
SNDR                       57.9   57.7     57.8    dB
=========================  =====  =======  ======  ==========================================

The comparator noise and gain_top are from the CI run of section 2, and
the track error from the sample_switch bench of the same run. kT/C and the
mismatch term are worked from the netlist's capacitors and the kit's
mismatch figure, with no run of their own, and the model's mismatch seeds
will replace the latter. The comparator term is now below the quantization
noise, where the first cut's 444 uV at ff_hot was above it.

The table predates the equal holds and the DAC bench's comparator load
(1.32, 1.33). cdac.gain_top now reads 0.473 at every corner, which puts the
comparator term at 213 to 220 uV for the present noise of 100.8 to 104.2
uV, and the 5.8 pF ref hold lowers the kT/C term. The model's sndr_db of
57.87 to 58.13 dB (CI run of commit 1d14df7) is the figure of the row.

7 Model
-------

The model (model/stillo_model.sv) stands in for the analog blocks around the
controller's own RTL, and every term of it is a parameter that a block run
at the same corner gives. The model bench (measure/model.py) makes these
runs through the corner's header and netlist, writes the parameters to a
file that the model reads, and runs the model in Icarus.

====================  ================================================  =======================================
Term                  Equation in the model                             Block run
====================  ================================================  =======================================
Tracking              vs follows vin through r_source + r_on(vs)        sample_switch bench, r_on at 0 to 0.9 V;
                      into c_bus, stepped exactly every 1 to 100 ns     c_bus from model/dac.sp
Sampling              held input is vs when rst_top falls, plus         model/dac.sp, c_bus, c_top, c_ref
                      kT/c_bus; top plate and ref get kT/c_top and
                      kT/c_ref
DAC                   sum of weight_k b_k vref, window weight with      model/dac.sp, small-signal runs with
                      win, divided by gain_top                          the comparator's input as load
Comparator            decides DAC level - held input + (pedestal +      noise bench (noise_rms, noise_window),
                      top-plate noise - offset + noise) / gain_top,     offset bench (offset), model/pedestal.sp
                      with pedestal_window and noise_window while       (pedestal, pedestal_window)
                      wbias is high
Wake-up               random decisions until wake_ns after en rises     startup bench (settle_ns)
====================  ================================================  =======================================

The weights and gain_top come from small-signal runs of the DAC in hold and
in tracking, so each is exact for its capacitors, and the comparator's input
enters as the capacitance pair of model/comparator_input.sp (1.27). Noise
and offset are measured at the comparator input, where the converter input
is scaled by gain_top, so the model divides them by it. The mismatch seeds
are 1 to 5, and each seed's header takes the mismatch sections of the
corner's MOS, resistor and capacitor libraries (for example mos_ss_mismatch,
res_wcs_mismatch and cap_wcs_mismatch), so a seed draws the capacitors of
its DAC run and the transistors of its offset run. The offsets at tt equal
those of the offset bench's samples 1 to 5. Noise comes from a seeded
generator in the model, never from the simulator.

The pedestal is the held difference of top and ref at the first decision,
less the DAC's ideal step (weight_9 vref - gain_top vs). model/pedestal.sp
runs the sampling switch, the DAC, the bias generator and the comparator
(extracted pre-amplifier and latch) from a settled trickle bias through the
first cycles of a conversion: clk through 50 Ohm with 1 ns edges, rst_top
falling at cycle 2.5, sample falling and b9 rising at 3 and the strobe at
3.5, each control edge 0.67 ns after the clock source's edge with 200 ps
ramps, as the controller's bridges give them. The deck holds two copies of
these blocks, each with its own bias generator and input resistor. In the
first, boost rises at cycle 2, as in a full search. In the second, wbias
rises at cycle 2 and boost stays low, as in a delta conversion whose kept
MSBs are 10000, so its strobe at 3.5 is the window-low decision on the
same DAC code. The input is 0.45 V through 1 kOhm, so the top plate sits
at vcm when the comparator decides. The model takes pedestal_window and
noise_window for every decision with wbias high (the window tests at 3.5
and 4.5) and the boosted pedestal and noise_rms for the rest, the LSB
search from 5.5 included. Every seed keeps the nominal pedestals, because
the seed's comparator mismatch is already in its offset run.

The model and the transistors are compared on the first pass of the delta
bench's ramp (model/ramp.sp), one full and five delta conversions, with the
nominal parameters and the model's noise off, because the transistors have
neither mismatch nor noise in a transient. mean_diff_lsb is the mean of the
transistor code less the model code over these six conversions.

7.1 Figures
  The figures of the present bench, with the window bias, are in 7.5. The
  table below gives the model bench's figures before and after the
  pedestal run and the cheaper block runs (``signoff sim
  signoff/stillo.toml model --corner C``, 2026-12-23, one corner a run).
  Before is commit d4da1d7, whose pedestal came from a transient of the DAC
  alone. After is the present bench at tt, and at ss_cold and ff_hot the
  same bench with the offset search on a 0.2 ns step and the histogram ramp
  on a 20 ns step. Figures are from the model, with block runs on the
  schematic DAC, switch and bias and the extracted comparator core.

  ===================  ======  ======  =======  =======  ======  ======
  Figure               tt      tt      ss_cold  ss_cold  ff_hot  ff_hot
                       before  after   before   after    before  after
  ===================  ======  ======  =======  =======  ======  ======
  sndr_db, worst seed  58.01   57.98   57.95    58.03    58.06   58.11
  sndr_nyquist_db      57.77   57.54   50.42    50.40    57.73   57.94
  max_diff_lsb         1       0       1        1        1       0
  mean_diff_lsb        0.33    0       0.33     0.33     0.33    0
  dnl_max_lsb          0.50    0.56    0.62     0.56     0.56    0.44
  inl_max_lsb          0.46    0.46    0.44     0.46     0.55    0.51
  missing_codes        0       0       0        0        0       0
  gain_top             0.467   0.467   0.468    0.468    0.466   0.466
  pedestal_mv          -0.01   -0.139  0.08     0.024    -0.20   -0.314
  vn_uv                98.7    98.7    102.8    102.8    98.3    98.3
  wake_ns              130     130     157      157      118     118
  ===================  ======  ======  =======  =======  ======  ======

  The before column's mean_diff_lsb is worked from its printed ramp codes.
  The offset run's trip points agree within its 9 uV bracket. The table
  below gives them in mV for the nominal case and seeds 1 to 5, with 16
  decisions on a 0.05 ns step before, and 12 after (0.4 ns step at tt,
  0.2 ns at ss_cold and ff_hot).

  ========  ==========  ===============================  ===============================
  Corner    Run         nominal                          seeds 1 to 5
  ========  ==========  ===============================  ===============================
  tt        before      -0.0004                          1.625, 2.521, 3.699, -1.100, 1.766
  tt        after       0.0032                           1.627, 2.523, 3.700, -1.102, 1.768
  ss_cold   before      -0.0103                          1.726, 2.522, 3.699, -1.245, 1.884
  ss_cold   after       -0.0117                          1.725, 2.515, 3.701, -1.250, 1.883
  ff_hot    before      -0.0001                          1.497, 2.518, 3.715, -0.957, 1.661
  ff_hot    after       -0.0042                          1.495, 2.514, 3.718, -0.952, 1.663
  ========  ==========  ===============================  ===============================

  The SNDR and linearity figures move by up to 0.2 dB and 0.1 LSB because
  the seeds now share the nominal pedestal and the ramp's offsets moved by
  a few uV, which shifts the codes near an edge. The model's SNDR at bin 13
  is within 0.3 dB of the budget of section 6. Near Nyquist, the switch's
  signal-dependent resistance at ss_cold takes it to 50.4 dB (review
  finding E7).

7.2 Pedestal of the boost edge
  The DAC transient without a comparator gave a pedestal of -0.01 mV at tt,
  and the transistor codes sat 0.1 to 0.5 LSB above the model's at every
  corner. An earlier version of this section ruled the comparator's
  kickback out on a rerun of that DAC deck with the clock and strobe
  running, but the deck had no comparator in it, so the run could not show
  it. With the biased comparator in place (model/pedestal.sp, in the model
  bench runs of 7.1) the held difference at the first decision is
  -141.5 uV at tt, +42.2 uV at ss_cold and -312.1 uV at ff_hot.

  The diagnostic runs below are variants of that deck, run by hand with
  ngspice on the same corner headers and netlists (2026-12-23). At tt the
  difference is -72 uV just after the top plate opens and drifts to
  -141 uV by the strobe while nbias settles from its kick at the boost edge
  (0.279 V at 2.5 cycles, 0.2687 V at the strobe). The same run with boost
  raised at the start, so that the bias has settled before the top plate
  opens, holds -0.9 uV at tt, +37.9 uV at ss_cold and -119.4 uV at ff_hot.
  At tt the pedestal is therefore the boost edge, whose gate charge splits
  over the unequal top plate and ref hold. At ff_hot the boost edge gives
  -193 uV of it and the reset switches -119 uV, and at ss_cold it is
  mostly the reset switches' own charge. From the first to the tenth decision of a longer run at
  ss_cold with b9 held, the held difference moves from 42.2 to 36.0 uV, so
  later decisions see about the same pedestal.

  With that pedestal the model matches the transistor codes at tt and
  ff_hot (max_diff_lsb 0, mean 0). At ss_cold the transistor codes are
  still 1 LSB above the model's on the first two conversions, whose inputs
  lie 0.13 and 0.23 LSB under an ideal code edge. A shift of 0.13 to
  0.34 LSB, or a held difference of -60 to -140 uV at the comparator
  input, remains unexplained there, against the +42 uV that the run
  measures.

7.3 Simulation cost
  The table below gives the CPU time of the model bench at each corner,
  from ``/usr/bin/time -v`` around signoff sim and, after, from the
  bench's own split of its child processes (2026-12-23). The tt run is of
  the present bench, and the ss_cold and ff_hot runs are of the version of
  7.1, whose offset and histogram steps cost about 20 s more. The machine
  was shared with other simulations, which inflates every figure by an
  unknown share, and the present bench's block and model runs take 174 s
  at tt (489 CPU seconds in all, against 887). The before runs take about 6 minutes for the transistor ramp,
  7.5 for the DAC and offset runs of the nominal case and five seeds, and
  1.5 for the model runs.

  ==========  ==========  ===============  ==================  ==========
  Corner      Whole run,  Block runs       Transistor ramp     Model runs
              before      after            after               after
  ==========  ==========  ===============  ==================  ==========
  tt          887 s       117 s            312 s               57 s
  ss_cold     831 s       134 s            310 s               75 s
  ff_hot      851 s       175 s            402 s               75 s
  ==========  ==========  ===============  ==================  ==========

  The DAC deck's operating point fell back to gmin stepping after 1000
  failed iterations in each of its 16 analyses, about 1 s each, so
  noopiter now takes it to gmin stepping at once and the deck runs in
  about 4 s with the same weights. Its transient is gone. The pedestal run
  (1 ns step, about 7 s) replaces it, once for the nominal case, and its
  figure with a 0.5 ns step differs by 0.1 uV. The offset search ends after
  12 decisions on a 0.4 ns step (about 11 s in place of 35 to 45 s). Its
  trip points agree with the 0.2 ns runs within 0.3 uV at every corner
  (nominal and seed 3), and with the 16-decision runs within the 9 uV
  bracket. With 12 decisions on a 0.2 ns step, the offset bench's 30
  samples at tt give offset_sigma 2.228 mV against 2.23 mV before
  (``signoff sim signoff/stillo.toml offset --corner tt --samples 30``,
  488 CPU seconds). The model's histogram ramp steps its input every 100 ns in
  place of 20 ns, which leaves the ramp's histogram of seed 1 at tt unchanged
  in DNL and moves its INL from 0.293 to 0.291 LSB.

7.4 Planted fault
  The model fault (tests/faults/dac_port_order.patch) names b7 before b8
  in the DAC's port list, so the DAC run measures weight_8 as 0.0584 and
  weight_7 as 0.1168, and the model converts with the 128-unit section on
  bit 8. The present bench on a patched copy at tt (``signoff sim
  signoff/stillo.toml model --corner tt``, 2026-12-23) gives sndr_db
  15.18 against the 55 dB row, with 256 missing codes, in 447 CPU seconds,
  of which the transistor ramp takes 275. It was not run at ss_cold or
  ff_hot. The transistor ramp carries the same slip, so model_match (0)
  cannot see it.

  Rerun at three corners, the model bench made the fault cost about 25
  CPU minutes of every CI run. The fault is now aimed at the dacmodel
  bench, which runs the model on the corner's DAC weights and sampling
  switch alone, with no noise, offset, pedestal or wake-up, and prints its
  SNDR as dacmodel.sndr_db under the binding row dac_sndr (at least 55 dB,
  the DAC's share of the sndr row). The clean design gives 60.98, 60.89 and
  60.97 dB at tt, ss_cold and ff_hot, and the patched copy 15.22, 15.22
  and 15.22 dB, in about 14 s of wall time a corner (``signoff sim
  signoff/stillo.toml dacmodel --corner C``, 18:40 UTC, 2026-12-23). The
  sndr row still sees the same slip, as above.

7.5 Window decisions
  The model bench was run at each corner once the window bias, the equal
  ref hold and the 0.6 us reset release had reached the converter
  (``signoff sim signoff/stillo.toml model --corner C``, 2026-12-23, one
  corner a run, 17:45 to 18:11 UTC). The figures are from the model, with
  block runs on the schematic DAC, switch and bias and the extracted
  comparator core. The table below gives them, and the CPU split is the
  bench's own.

  ====================  ======  =======  ======
  Figure                tt      ss_cold  ff_hot
  ====================  ======  =======  ======
  sndr_db, worst seed   58.05   58.13    57.87
  sndr_nyquist_db       57.78   50.35    57.51
  max_diff_lsb          0       0        1
  mean_diff_lsb         0       0        -0.17
  path_diffs            0       0        0
  dnl_max_lsb           0.50    0.50     0.56
  inl_max_lsb           0.47    0.45     0.47
  gain_top              0.473   0.473    0.472
  pedestal_mv           -0.047  -0.017   -0.200
  pedestal_window_mv    -0.048  -0.017   -0.202
  vn_uv                 102.6   100.8    104.2
  vn_window_uv          183.1   182.8    174.9
  wake_ns               214     246      205
  CPU, block runs       217 s   218 s    183 s
  CPU, transistor ramp  199 s   225 s    180 s
  CPU, model runs       81 s    77 s     61 s
  CPU, whole run        500 s   523 s    427 s
  ====================  ======  =======  ======

  The whole run's CPU time is from ``/usr/bin/time -v`` around signoff
  sim, on a machine shared with other simulations. The pedestal is now
  about a third of the figure of 7.1 at tt, because the ref hold equals the
  top plate's capacitance, so the common-mode charge of the bias edges
  splits evenly. The window-low decision sees the same pedestal as the
  boosted first decision within 2.1 uV at every corner, and its noise is
  1.7 to 1.8 times vn_uv. The 1 LSB that 7.2 left unexplained at ss_cold
  is gone.

  At ff_hot the fourth conversion of the ramp (0.52140 V, both delta) is
  592 on the transistors and 593 in the model. Its input lies 5 to 10 uV
  at the comparator input above a code edge of the model, which is found
  by shifting the boosted pedestal of the model's delta ramp in 5 uV steps.
  The transistor codes of all six conversions are reproduced by any shift
  from +10 to +45 uV. A variant of model/pedestal.sp, run by hand with
  ngspice on the same corner headers and netlists, strobes every cycle from
  3.5 with b9 held and hands the window copy over to boost at cycle 5 as
  the controller does. At the first LSB decision (5.5) its held difference
  lies 11.2, 8.4 and 17.4 uV above that of the copy boosted from cycle 2
  at tt, ss_cold and ff_hot. The model applies the boosted pedestal of a
  full search to the LSB search of a delta conversion, so it misses this
  hand-over step, which is of the size the shift needs. At 17.4 uV the
  step is 0.04 LSB at the converter input, so it moves only a code whose
  input lies that close to an edge, and model_match holds at 1 LSB.
