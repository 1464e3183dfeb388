.. ==========================================================================
.. datasheet.rst    Stillo 10-bit SAR ADC datasheet
.. ==========================================================================

Stillo datasheet
================

1 Description
-------------

Stillo is a 10-bit, 1 MS/s successive-approximation ADC on IHP SG13G2 for the
diagnostics monitor of an optical transceiver. It converts slowly moving
monitor voltages from 0 V to vref (0.9 V) in 16 cycles of a 16 MHz clock, and
one LSB is vref/1024. The circuit is single-ended, with bottom-plate sampling
on a binary-weighted cap_cmim DAC, and is built from sg13_lv MOS devices.

Its distinguishing technique is delta readout, which follows Section 2.2 of
"Low-Power CMOS Image Sensor with Multi-Column-Parallel SAR ADC". After each
conversion the controller keeps the five MSBs of the code. The next
conversion switches the MSB section straight back to the kept code and tests
the new sample against the kept 32-LSB range with two window decisions,
each guarded by one LSB inside the range. When both pass, only the five LSBs are searched, for
seven decisions in place of ten. When either fails, a full search follows in
the same 16 cycles, so the conversion rate never changes. The kept MSBs
survive power-down, and the first conversion after a wake-up can already take
the delta path.

The block diagram below shows the five analog blocks and the controller.

::

            vref ---------------------------+
             |                              |
   vin --[sample_switch]--vs--+       +-----v------+    +--[bias]--nbias---+
                              |       | vcm network|    |                  |
                         +----v-------v---+  top    +--v---------+  op/on  +-------+  cmp
                         |      cdac      |-------->|   preamp   |-------->| latch |----+
                         | MSB LSB WINDOW |   ref   | 2-stage,   |         | Strong|    |
                         | atten. cap, TG |-------->| Miller, eq |         | ARM+SR|    |
                         | reset to vcm   |         +-----^------+         +---^---+    |
                         +-------^--------+               | boost              | strobe |
                                 | b[9:0] win sample rst_top                   |        |
                         +-------+--------------------------------------------+--------v--+
                         |                sar_ctrl.sv (d_cosim, Icarus)                    |
                         +--^-----^-----^------^----------^--------------------------|-----+
                           clk  rst_n   en   start    full_only           dout[9:0] valid delta

The input is sampled through a transmission gate onto the 1024 units of the
MSB and LSB sections, while the 31-unit window section sits at vss, so full
scale is vref whatever the parasitics. A fixed MIM capacitor from the top
plate to vss attenuates the top-plate swing (the array is about 49% of the
top-plate capacitance). Even a window test against a far kept code then keeps
the top plate inside the range budgeted in Section 4, where the
transmission-gate reset to vcm does not conduct. vcm is two thirds of vref, set by an rppd
divider that is switched off in power-down, decoupled by MIM capacitors and
held through power-down by an always-on rhigh keeper.

The comparator is a two-stage Miller pre-amplifier with an NMOS input pair
followed by a StrongARM latch and an SR latch that holds the result for the
controller. Both pre-amplifier stages are equalized for a few nanoseconds
after every clock edge. The pre-amplifier has three bias levels: boosted
for the decisions of a full search and of the LSB search, a window bias of
about two thirds of that current for the two window decisions of a delta
conversion, and a trickle while no decision follows. Boosting only while
the conversion decides follows Section 2.3 of the same paper. A
self-biased constant-gm generator on a kit poly resistor, with its own
start-up circuit, supplies every level. The SystemVerilog
controller runs the search and is co-simulated with the analog blocks in
ngspice through d_cosim.

2 Pins
------

The top-level subcircuit stillo has the pins below. Logic inputs are read at a
0.6 V threshold through XSPICE bridges, and every bridge output that controls an
analog block is buffered again by transistors in that block.

=============  =========  ==============  ==================================================
Pin            Direction  Level           Function
=============  =========  ==============  ==================================================
vdda           supply     1.08 to 1.32 V  analog supply, also the logic level
vss            supply     0 V             ground
vref           input      0.9 V           DAC reference, supplied from outside
vin            input      0 to vref       analog input
clk            input      logic, 16 MHz   conversion clock, 16 cycles a conversion
rst_n          input      logic           controller reset, active low, clears the kept MSBs
en             input      logic           high: analog blocks on; low: power-down
start          input      logic           high: convert continuously, one code every 16 cycles
full_only      input      logic           high: every conversion is a full search
d9 to d0       output     logic           last code, dout[9:0]
valid          output     logic           one-cycle pulse with each new code
delta          output     logic           high when the last code came from the delta path
=============  =========  ==============  ==================================================

3 Operation
-----------

3.1 Conversion schedule
  A conversion takes 16 cycles of 62.5 ns. The DAC changes on the rising
  clock edge, the latch is strobed while the clock is low, and the controller
  reads the held decision on the next rising edge. The table below gives the
  schedule of each path, with cycles counted from the start of the
  conversion. A code is given on the rising edge that starts the cycle named,
  and valid is high for that cycle.

  ========  ===================================  ==========================  ==========================
  Cycle     Full search                          Delta, in window            Delta, fallback
  ========  ===================================  ==========================  ==========================
  0 to 2    track (sample and rst_top high)      track                       track
  2.5       rst_top falls, top plate opens       same                        same
  3         sample falls, bit 9                  window low at 32M + 1       window low
  4         bit 8                                window high at 32M + 31     window high
  5 to 9    bits 7 to 3                          LSB bits 4 to 0             bits 9 to 5
  10        bit 2                                code out, tracking          bit 4
  11, 12    bits 1 and 0                         tracking                    bits 3 and 2
  13        code out, tracking                   tracking                    bit 1
  14        tracking                             tracking                    bit 0
  15        tracking, rst_top rises at 15.5      same                        code out, rst_top at 15.5
  ========  ===================================  ==========================  ==========================

  The sampling switch closes again on the edge that gives the code and the
  DAC parks at zero, so the bottom plates follow the next input before the
  top-plate reset closes at 15.5. The reset then only carries the charge of
  the input step (Stillo design notes, Section 1.7). The per-bit tracking
  gates open before any reference switch closes.

  The pre-amplifier's bias follows the path, as the table below gives. The
  path is chosen on the edge that starts cycle 2, so full_only is read
  there. The window bias serves the two window decisions, whose error is
  covered by the guard of Section 3.4.

  ==============  =============================  =============================
  Cycles          Full search                    Delta (in window or fallback)
  ==============  =============================  =============================
  2 to the code   boosted                        window bias in 2 to 4,
                                                 boosted from 5 to the code
  other cycles    trickle                        trickle
  ==============  =============================  =============================


3.2 Paths
  After a reset, and whenever full_only is high, a conversion is a full
  search. It starts at mid-scale in cycle 3 and resolves one bit in each
  cycle, from bit 9 to bit 0, and the code is given at cycle 13.

  When the kept MSBs are valid and full_only is low, the conversion takes
  the delta path. With M the kept MSBs, in cycle 3 the MSB section is set
  to the kept code and the LSB section to one, and the comparator tests the
  sample against 32M + 1. In cycle 4 the LSB section returns to zero, the
  31-unit window section is switched in, and the sample is tested against
  32M + 31. When the sample lies between the two, the LSB search starts
  from the middle of the range, resolves bits 4 to 0 in cycles 5 to 9, and
  gives the code at cycle 10 with delta high.

  When either window decision fails, the conversion falls back. The DAC
  returns to mid-scale and a full search of ten decisions runs in cycles 5
  to 14, and the code is given at cycle 15 with delta low. Every path takes
  the same 16 cycles, and the kept MSBs are updated from every code on the
  same edge as dout.

3.3 Enable, reset and start
  When en falls, the analog blocks power down. The bias generator takes
  every node to a rail, the pre-amplifier is off, and the vcm keeper holds
  the common mode. A conversion in flight is abandoned without changing
  dout, delta or the kept MSBs. The sampling switch opens, the DAC parks at
  zero, rst_top is low and no strobe follows. When en rises, conversions
  resume on start, and because the kept MSBs were held, the first code can
  come from the delta path.

  rst_n is an asynchronous reset of the controller. It clears dout and marks
  the kept MSBs invalid, so the next conversion is a full search. While
  rst_n is low the array tracks with rst_top high, so no DAC node floats.

  While start is high, conversions follow each other with no idle cycle, one
  code every microsecond at 16 MHz. When start is low at cycle 15, the
  controller stops after the conversion in flight and the array tracks the
  input until start rises again.

3.4 Window error budget
  The window decisions are taken at the window bias, so under mismatch
  they trip at a point of their own, a fixed offset of the part from the
  boosted search, and with more noise. The guard of one LSB at each end of
  the kept range covers both. When the low test errs high, an input just
  above 32M + 1 falls back to a full search, which costs energy and no
  code. When it errs low by e LSB, an input down to 32M + 1 - e is let
  through, and the LSB search stops at 32M. Its full code is then 32M - 1
  or above as long as e is under 2 LSB, so the delta code stays within 1
  LSB of it. The high test at 32M + 31 is the mirror case. Every window
  error under 2 LSB therefore costs a fallback at most.

  The 2 LSB are shared as the table below gives, in LSB at the comparator
  (0.416 mV). The offset share is the worst difference between the window
  and boosted trip points of the same part over 30 samples at tt, which the
  window tail of 15 units (against 25 boosted) keeps under 1 LSB. The noise
  share is the rms noise of a window decision, whose other LSB is then two
  sigma.

  ===========================  ========  ===============================================
  Share                        Budget    Measured
  ===========================  ========  ===============================================
  Offset of the window trip    1 LSB     0.91 LSB worst of 30 samples at tt (sigma
  against the boosted one                0.37 LSB)
  Noise of a window decision   0.5 LSB   0.33, 0.30 and 0.32 LSB at tt, ss_cold and
  (rms)                                  ff_hot; 0.51 LSB at ss, 85 C, 1.08 V
  ===========================  ========  ===============================================

  The figures at the three corners are from the CI run of Section 7, and the
  one at ss, 85 C, 1.08 V is from the crossing run of the noise bench
  (Stillo design notes, Section 1.47). That crossing misses its share by
  2% and is listed in Section 7.

4 Electrical characteristics
----------------------------

The characteristics below were generated from the sign-off run named in each
table. Every converter bench drives vin through 1 kOhm and the 16 MHz clk
through 50 Ohm with 1 ns edges, and takes vref at 0.9 V from the bench. The
sndr and dac_sndr rows take a coherent -1 dBFS sine of about 12.7 kHz
(13 cycles in 1024 samples) at 1 MS/s, and model_sndr_nyquist one of about
487 kHz (499 cycles in 1024 samples), near the Nyquist frequency of 500 kHz.
Each block bench loads its block with the next stage. The corners are given in the table below.
Mismatch rows use fixed seeds at tt.

=======  =======  ======  ======  ===========  ===========  ===========
Corner   Process  vdda    Temp    Resistors    Capacitors   HBT
=======  =======  ======  ======  ===========  ===========  ===========
tt       tt       1.2 V   27 C    typical      typical      typical
ss_cold  ss       1.08 V  -40 C   wcs          wcs          wcs
ff_hot   ff       1.32 V  85 C    bcs          bcs          bcs
=======  =======  ======  ======  ===========  ===========  ===========

The source of a row is model, schematic or extracted. A model row comes from
the real-number SystemVerilog model. Its DAC weights with fixed-seed capacitor
mismatch, the comparator's noise and offset, the sampling switch's resistance
and the wake-up time are taken from block runs at the same corner. A
transistor row is simulated in ngspice with four of the five analog blocks
drawn (the pre-amplifier, latch, sampling switch and bias generator), each as
its capacitance-only extraction, and the DAC as its schematic with estimated
wire loads. The noise row is an
estimate from .noise, because ngspice has no periodic noise analysis. A
stretch row is printed and gates nothing.

.. include:: characteristics.rst

4.5 Power by mode
  Delta readout pays in energy as well as in decisions. The table below
  splits one conversion's energy from vdda at tt, 1.2 V and 1 MS/s, from
  the power bench and the block benches of the CI run of commit 20eed36
  (Stillo design notes, Section 1.41). The pre-amplifier is boosted for 11
  cycles of a full search and 5 of a delta conversion, and takes the two
  window decisions at a lower current. That run predates the window tail
  of 15 units, which adds about 1.3 pJ to the window term (Stillo design
  notes, Section 1.47), and the resized sampling switch, whose driver
  serves both modes. The power rows of Section 4 give the present totals.

  =====================================  ==========  ==========
  Term, pJ a conversion                  Full        Delta
  =====================================  ==========  ==========
  Boosted pre-amplifier                  29.29       13.31
  Window bias                            0           3.85
  Trickle between decisions              0.07        0.12
  Bias generator                         1.88        1.88
  Latch, bit drivers and logic buffers   6.46        5.28
  Total (power bench)                    37.70       24.44
  =====================================  ==========  ==========

  The delta-mode energy of the present design is 0.686, 0.695 and 0.684 of full mode at
  tt, ss_cold and ff_hot, under the 0.70 of the stretch row.

5 Typical curves
----------------

The figures below are drawn by the datasheet script from the records of the
same sign-off run as Section 4, and each names that run in its last line.

.. figure:: figures/spectrum.png

   Model spectrum of the coherent -1 dBFS sine at the worst corner and seed, |model_run|.

.. figure:: figures/linearity.png

   Model DNL and INL from the ramp histogram at the worst corner and seed, |model_run|.

.. figure:: figures/delta_ramp.png

   Delta ramp codes on the transistors, and the model's codes against them, |ramp_run|.

.. figure:: figures/top_plate.png

   Top plate in the convert bench's fallback conversion with the widest swing, |run|.

.. figure:: figures/power.png

   Analog supply power in full_only and delta mode at each corner, |run|.

.. figure:: figures/wake.png

   Bias generator current after en rises, against the 2% band of the startup row, |run|.

6 Layout
--------

Four of the five analog blocks are drawn, each by a short KLayout script
with the kit's PCells (make layout), and each has its own sign-off
configuration of kind analog that checks DRC and LVS, extracts the wiring
capacitance and runs one bench of the block on the extracted netlist at
tt, ss_cold and ff_hot. The same extracted netlists replace the schematics
in every bench of the converter configuration. The DAC is not drawn yet.
The table below gives each drawn cell from the CI run of Section 7, in
which every cell was DRC clean and matched its schematic in LVS.

================  ===========  ==========  =============  ===========================
Cell              Area, um2    Wiring, fF  LVS devices    Row on the extracted cell
================  ===========  ==========  =============  ===========================
preamp            10925        860         66             noise (with the latch)
latch             1060         236         23             noise (with the pre-amplifier)
sample_switch     584          85          8              sample_switch_ron, 546 Ohm
bias              531          63          27             bias_settling, 173 ns
================  ===========  ==========  =============  ===========================

The LVS column gives the devices that netgen matched in each cell.

6.1 Comparator core
  The pre-amplifier's input pair is a common-centroid quad of four units a
  device, placed ABBA on the left of the axis and BAAB on the right, with
  dummies. Its diode and cross-coupled loads are common-centroid groups
  too (ABBA CDDC in each half), and the cell is mirrored about its axis,
  with the equalize generator and the logic buffers in rows of their own
  (Stillo design notes, Section 4.3). The latch is mirrored too, with its
  input pair in two units a side. The planted layout fault (a gate of one
  input unit wired to the other input) is caught by LVS. The equalize delay
  is made of transistors and a MOS gate capacitor, so the extracted
  pre-amplifier holds no resistor, and its only passives are the two Miller
  capacitors. The pair trunks run at fixed offsets behind vss and vdda
  shields, away from the equalize lines. The comparator is routed by its
  script's own row-and-track router, and its redraw with explicit wires and
  a folded tail array is later work (review finding F5).

  .. figure:: layout_preamp.png

     Pre-amplifier layout.

  .. figure:: layout_latch.png

     Latch layout.

6.2 Sampling switch
  The transmission gate (100 um of NMOS in 10 fingers and 200 um of PMOS in
  20, all at the minimum length) stands between a vin spine on the left and
  a vs spine on the right, joined by Metal2 combs across the fingers. Its
  three-inverter driver sits beside it, and each gate bar is fed on Metal3
  from the driver. The configuration's row is the main gate's largest
  resistance over 0 to 0.9 V at ss_cold, at most 2 kOhm.

  .. figure:: layout_sample_switch.png

     Sampling switch layout.

6.3 Bias generator
  The rppd resistor lies at the bottom of the cell with both heads facing a
  substrate tap strip. The four XMN2 units stand two on each side of XMN1
  and the two XMH units about XMR, each row with dummies at its ends, and
  the PMOS mirror has dummies that share its sources. The configuration's
  row is the settling of the core current after en rises, at most 300 ns.

  .. figure:: layout_bias.png

     Bias generator layout.

7 Verification status
---------------------

The four drawn blocks and the converter are signed off in CI. In the CI
run of commit 896efd3 on a clean clone (.ci/run, 04:04 to 04:48 UTC on 2026-12-24, which
made the figures of Sections 4 and 5), every configuration ended in
SIGNOFF PASS (stillo, comparator, sample_switch and bias). The README gives the verdict of the last CI run, and only a
last line of SIGNOFF PASS counts as signed off. The last release run
(``signoff run --release``) was made before the window bias and is not
repeated here.

Four planted faults are run by the sign-off, each a slip that a designer
could make and each aimed at the row in the table below.

==================  ======================================================  ==================
Fault               Slip                                                    Aimed at
==================  ======================================================  ==================
dac_lsb_swap        driver inputs of DAC bits 4 and 3 crossed               function_typical
dac_port_order      port list of the DAC names b7 before b8                 dac_sndr (model)
window_inverted     low window decision of the controller inverted          logic_bench
gate swap (layout)  gate of one input unit wired to the other input         LVS of the preamp
==================  ======================================================  ==================

The items below stay in the pending list. They are block budgets,
stretch rows and crossings that gate nothing, two model terms, a flow
count that is left out and the comparator's redraw. None of them failed a
row of the specification. The circuit items are recorded in the Stillo
design notes, Sections 1, 5 and 7.

==========================  ===============================================================
Open item                   Reason
==========================  ===============================================================
reset leak at 85 C          The reset PMOS leaks at ff, 85 C and 1.08 V with the top plate
                            near the supply (cdac_charge_lost_low_1v08). The dc and convert
                            benches hold, and a smaller PMOS fails convert at ss_cold.
charge lost, cold with bcs  Top-plate charge lost at 0.05 V misses at -40 C with bcs
                            capacitors at two crossings. The cause was not examined.
pre-amplifier off current   With en low the pre-amplifier draws more than its budget at
                            ff_hot, from leakage of its 0.13u logic devices.
vcm wake                    500 ns after en rises, vcm is further from its settled value
                            than the budget at tt, ss_cold and the wcs crossings. The
                            keeper holds the vcm that the last input step left, and the
                            divider restores it slowly.
vref current                The vcm divider draws more than the budget at ff_hot and at the
                            bcs crossings.
sleep at ff_hot             In power-down at ff_hot the converter draws 0.52 uA against the
                            0.5 uA of the stretch row; the sleep row at tt holds.
gain at ss_hot_1v08         The pre-amplifier's integrated gain is under its budget at ss,
                            85 C, 1.08 V, where the MOS-only equalize delay is longest,
                            and the boosted noise estimate is 154 uV there against the
                            150 uV stretch bound.
window noise, ss_hot_1v08   The window decision's noise is 214 uV at ss, 85 C, 1.08 V,
                            against the 208 uV (0.5 LSB) that the guard leaves for it.
hand-over pedestal          The model gives the LSB search of a delta conversion the full
                            search's pedestal, and misses a step of 8 to 17 uV at the
                            hand-over from window bias to boost; model_match holds.
Nyquist SNDR                The model's SNDR for a -1 dBFS sine of about 487 kHz (499
                            cycles in 1024 samples) misses 55 dB at ss_cold, where the
                            DAC's tracking gates set it. Wider gates reached it at a
                            cost in energy that the delta-energy row cannot carry.
second harmonic             The model lacks the second harmonic of the transistors' sine
                            at tt (review finding F6), and its source is not found.
flow density rules          The flow's violation count leaves out the chip-level density
                            and coverage markers of the kit's KLayout deck, which are judged
                            on the filled chip and which a block alone cannot meet.
comparator redraw           The comparator is routed by its script's own row-and-track
                            router (review finding F5). Its redraw is later work.
CI budget                   The clean-clone CI run takes 40.1 times the convert bench at tt,
                            against a budget of 29.
==========================  ===============================================================
