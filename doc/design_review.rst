Stillo design review
====================

1 Findings
----------

The architecture was reviewed before any circuit work, a second review of
the plan added four cases, and the review of the first cut added D1 to D6.
The table below holds each finding with its failing case, severity, fix and
the run that covers it. Figures of R1 to S4 are from the first cut's CI run
on the schematic, and those of D1 to D6 from the CI run of 2026-12-23 with
the comparator core extracted and the rest on the schematic. The figures
of the model, the controller's bench and sleep in R4, R5, S1, S4 and D1
are from the release run of 2026-12-23 07:12 UTC, which the README
describes. "CI" is the
whole ``signoff run`` of each configuration at tt, ss_cold and ff_hot, whose
reports are build/signoff/stillo/report.json and
build/signoff/comparator/report.json. A run marked pending is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - A window test with a far kept code puts the top plate below ground,
       and the reset NMOS turns on
     - high
     - Attenuation capacitor (a = 0.49), vcm 0.60 V, NMOS input pair,
       transmission-gate reset
     - convert top_min_v and top_max_v at every corner, 0.191 to 0.978 V
       (CI); cdac charge_lost_lsb_low and _high at every corner, at most
       0.065 LSB (CI)
   * - R2
     - The vcm source in the tracking loop gives a 19 LSB sample error
     - medium
     - vcm decoupled by 43 pF, keeper, rppd divider; the array tracks the
       new input before the reset closes, and the reset is sized for
       ss_cold
     - cdac sample_err_lsb at every corner, at most 0.12 LSB, vcm droop
       47 mV (CI); convert's 0.8 V jumps pass at ss_cold (CI); wake and
       sleep (CI)
   * - R3
     - The Miller pre-amplifier does not recover from a 0.5 V overdrive
     - medium
     - Both stages equalized by transmission gates for 5 to 9 ns after each
       clock edge; integrated gain 21.5 to 24.1
     - preamp recovery_ok 1 at every corner (CI); convert conversion 7, a
       fallback that lands at code 512 (CI)
   * - R4
     - en does not stop the controller
     - medium
     - en gates the schedule and the strobe; rst_n marks the kept MSBs
       invalid
     - rtl bench around the model (benches/rtl/tb_controller.sv), en
       dropped in each of the 16 cycles and held low for 10 us with start
       high, failures 0 (CI); sleep with clk running and start high,
       0.088 uA at tt (CI); wake after rst_n takes the full path (CI)
   * - R5
     - Sampling-switch distortion is missing from the SNDR budget
     - medium
     - SNDR sine at bin 13; track error from a sample_switch run goes into
       the model
     - sample_switch ron and track error at every corner (CI); model
       bench, whose switch resistance comes from the sample_switch bench,
       sndr_nyquist_db 50.4 dB at ss_cold and sndr_db at bin 13 at least
       57.9 dB at every corner (CI)
   * - R6
     - The delta-energy ratio has a floor above 0.70
     - medium
     - Floor stated; the row stays a printed stretch figure
     - power delta_ratio at every corner, 0.78 to 0.79 (CI)
   * - S1
     - The SNDR row can pass with no capacitor mismatch in the model
     - high
     - The model must apply fixed-seed unit-capacitor mismatch from a cdac
       run at its corner to the bit weights, over several seeds, and print
       the worst SNDR
     - model bench at every corner: weights from DAC runs with the kit's
       capacitor mismatch sections for seeds 1 to 5, worst seed printed
       (CI)
   * - S2
     - The reset PMOS leaks at ff, 85 C and 1.08 V with the top plate near
       the supply
     - high
     - a = 0.49 and vcm 0.60 V keep the top plate at or below 1.02 V; the
       reset PMOS is 16u at L = 0.45u
     - cdac at ff_hot with 1.08 V, stretch row cdac_charge_lost_low_1v08
       (CI): 0.26 LSB against 0.1 LSB, still open and listed
   * - S3
     - The controller cannot make an 8 ns equalize pulse
     - medium
     - The pulse is made by transistors in the preamp from the clock edge,
       gated by boost; the controller has no delays
     - preamp eq_width_ns at every corner, 5.3 to 9.0 ns (CI)
   * - S4
     - en dropped right after valid loses the kept MSBs, so delta readout
       never begins
     - medium
     - The kept MSBs and their valid flag change on the same edge as dout
     - rtl bench, one-reading bursts with en dropped right after valid
       (CI)
   * - D1
     - Comparator noise of 216 uV at ff_hot, through the top-plate gain of
       0.487, leaves the SNDR row under 55 dB before mismatch
     - high
     - Pre-amplifier resized (12u by 1u input pair, loads at L = 1u, 14 fF
       Miller capacitors, 24 tail units); noise target of 150 uV kept as
       the stretch row noise_budget; SNDR budget in the design notes
     - noise at every corner on the extracted core, 98.3 to 102.8 uV (CI); SNDR
       budget table in the design notes; model sndr_db at every corner,
       with noise and offset divided by the measured gain_top, at least
       57.9 dB (CI)
   * - D2
     - Start-up has 5% margin at ss_cold, and a larger tail loads the bias
       loop
     - medium
     - nbias is driven by a follower and diode outside the beta-multiplier
       loop, and the start-up kick is held ready in power-down
     - startup at every corner, 118 to 157 ns (CI), stretch row startup_margin
       of 340 ns
   * - D3
     - Junction areas of multi-finger devices are one finger's
     - medium
     - as, ad, ps and pd are left out of every kit MOS line, so the kit
       computes them from w and ng
     - every bench (CI)
   * - D4
     - The reset PMOS still leaks at ff, 85 C and 1.08 V
     - medium
     - Shown harmless at that crossing, not mended; the block row stays
       printed and listed
     - dc 0.74 LSB and convert 0 failures at ff, 85 C, 1.08 V, outside CI
       and recorded in the design notes; cdac_charge_lost_low_1v08 (CI),
       still 0.26 LSB and listed
   * - D5
     - The pre-amplifier draws sleep current from the running clock
     - low
     - The clock enters a NOR with en and boost, held at vss while either
       is low; the off current is read 750 ns after en falls
     - preamp i_off_na at every corner, 1.1 to 24.3 nA (CI), ff_hot over its
       10 nA budget from logic leakage and listed; sleep_corners (CI)
   * - D6
     - Half of the noise estimate is a hand bound for the latch
     - medium
     - The latch term comes from .noise of a latch held at its strobe-edge
       bias, integrated over its measured integration time
     - noise at every corner on the extracted core, latch term 7.7 to 9.8 uV
       (CI)

2 Second review, by case
------------------------

The four cases of the second review of the plan are resolved as follows.

1. Fixed. The model bench draws the DAC's capacitors from the kit's
   mismatch section of each corner for five seeds and prints the worst
   SNDR.
2. Still open and listed. The suggested a = 0.5 and vcm = 0.60 V are
   built, and the cdac bench runs at ff_hot with 1.08 V in CI, but the
   reset PMOS still loses 0.26 LSB there.
3. Fixed. The equalize pulse is generated in the preamp and its width is
   printed at every corner.
4. Fixed. The controller updates the kept MSBs with dout, and the
   controller bench around the model runs the one-reading burst.
