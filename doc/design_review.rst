Stillo design review
====================

1 Findings
----------

The architecture was reviewed before any circuit work, a second review of
the plan added four cases, the review of the first cut added D1 to D6,
the review of the built converter added E1 to E7, and the review of the
delta-energy work added F1 to F6. The table below
holds each finding with its failing case, severity, fix and the run that
covers it. Figures of R1 to S4 are from the first cut's CI run on the
schematic, those of D1 to D6 from the CI run of 2026-12-23 with the
comparator core extracted and the rest on the schematic, and those of E1
to E7 from the CI run of commit 20eed36 and from ``make crossings`` on the
same circuits, where a row says so. The figures of F1 to F6, and those
added to E6 and E7, are from the CI run of commit 896efd3 (README,
Section 2) and from the runs that the design notes name. The figures
of the model, the controller's bench and sleep in R4, R5, S1, S4 and D1
are from the release run of 2026-12-23 07:12 UTC, which the README
describes. "CI" is the
whole ``signoff run`` of each configuration at tt, ss_cold and ff_hot, whose
reports are build/signoff/NAME/report.json for NAME stillo, comparator,
sample_switch and bias. A run marked pending is listed in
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
     - SNDR sine at bin 13 of 1024 (12.7 kHz), named beside the figure in
       the README and the datasheet; track error from a sample_switch run
       goes into the model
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
   * - E1
     - The boost edge leaves a pedestal that the model does not see: the
       top plate (5.8 pF) and ref (2.8 pF) hold an equal kick unequally
     - high
     - The ref hold equals the top plate's grounded capacitance, with the
       top plate's reset switch; the model's pedestals come from a deck of
       the DAC and the biased, extracted comparator under the converter's
       boost, wbias, rst_top, equalize and strobe timing
     - cdac kick_diff_uv 0.18 to -1.9 uV for a 0.4 mV common-mode kick
       (CI); model pedestal_mv -0.017 to -0.200 mV and pedestal_window_mv
       within 2.1 uV of it, max_diff_lsb 0, 0 and 1 at tt, ss_cold and
       ff_hot (CI); the 1 LSB at ff_hot is explained in the design notes
       (7.5) and listed
   * - E2
     - Recovery misses at ss, -40 C, 1.08 V with bcs passives, and the
       equalize width follows the passive corner
     - medium
     - MOS-only equalize delay; recovery printed as a level from a ladder
       of inputs after a 0.5 V step of either sign
     - preamp recovery_level_uv 25 uV at every corner (CI) and at the
       crossings, 100 uV at ss_cold_bcs; eq_width_ns 4.1 to 10.6 ns; convert
       0 failures and dc 0.34 LSB at ss_cold_bcs (make crossings, 18:06 UTC)
   * - E3
     - The delay resistor's row has no substrate tap, so its floating body
       net is not shown to be the extractor's
     - medium
     - The RC delay and its resistor are gone with the fix of E2, and so is
       the 'tool:' row
     - comparator configuration, DRC and LVS clean, extracted netlist with
       the two Miller capacitors as its only passives (CI)
   * - E4
     - The DAC bench loads top and ref with 20 fF, and its gain_top
       disagrees with the model's
     - low
     - The DAC bench loads top and ref with the comparator's measured input
       pair (39.6, 40.5 and 69.7 fF between the inputs)
     - cdac gain_top 0.4726 at every corner against the model's 0.4721 to
       0.4733 (CI)
   * - E5
     - Start-up is timed with boost low
     - low
     - The startup bench also times the boosted state after en and after
       the boost edge; settle_ns is the later, and the model's wake_ns
       takes it
     - startup settle_ns 205 to 246 ns against 400 (stretch 340) (CI);
       235 ns worst at the crossings
   * - E6
     - Delta readout cannot pay its stretch row with decisions of equal
       cost (0.761 to 0.764)
     - high
     - Window decisions at a window bias of 10 tail units, boost only from
       cycle 5 of a delta conversion to its code, a trickle in place of the
       low bias where no decision follows
     - power delta_ratio 0.645 to 0.661 and full_uw 37.7 uW at tt (CI);
       noise 100.8 to 104.2 uV, up from 98.3 to 102.9 uV before the
       window bias, because the MOS-only equalize pulse is longer and the
       integrated gain lower, with the pre-amplifier's output noise
       unchanged (F3); delta_match 0 LSB, delta_path 0; window_decides and
       window_edges met (CI). The guarded window of F1 raised delta_ratio
       to 0.686, 0.695 and 0.684 at tt, ss_cold and ff_hot, with the 100u by 200u switch (CI)
   * - E7
     - Near Nyquist the sampling switch costs 7 dB at ss_cold
     - medium
     - The switch is 100u by 200u in place of 40u by 80u, with its driver,
       drawn and extracted (546 Ohm peak at ss_cold against 2 kOhm). The
       model now carries the DAC's tracking gates (F6), which peak near
       5 kOhm for the whole array at ss_cold and set the Nyquist figure
       there. Gates 16 times wider with a 400u by 800u switch reached
       55.86 dB but cost 3.6 pJ a conversion, which the delta-energy row
       cannot carry beside the guarded window, so the row stays listed
       (Stillo design notes, Section 1.48)
     - model sndr_nyquist_db 34.7 dB at ss_cold, 56.0 dB at tt and 57.7 dB at ff_hot (CI), listed; sample_switch_ron at
       ss_cold (CI, sample_switch configuration)
   * - F1
     - The window decisions trip at their own point under mismatch, and an
       input 1.2 LSB outside the kept range can take the delta path and
       code 2 LSB off
     - high
     - Guarded window, with the low test at 32M + 1 and the high test at
       32M + 31 on a 31-unit window section, so a window error under 2 LSB
       costs a fallback at most. The window tail is 15 units in place of
       10, so the window trip stays within 1 LSB of the boosted one. The
       latch's offset over the two gains carries 6 to 9% of the spread of
       the difference, and the pre-amplifier the rest (Stillo design
       notes, Section 1.47). The model takes each seed's window trip point
     - offset over 30 samples at tt, sigma of the difference 0.155 mV, worst 0.91 LSB (sample 12) against 1 LSB (CI); rtl bench with
       codes 32M, 32M + 1, 32M + 30 and 32M + 31 of every kept range and
       their paths, failures 0 (CI); window_edges at tt (CI); model
       edge_diff_lsb 0 at every corner (CI); ``make edges-mismatch`` on five
       samples at tt, max_diff_lsb 0 and path_misses 0 on each (design notes,
       Section 1.47)
   * - F2
     - The window noise misses its 0.5 LSB target at ss, 85 C, 1.08 V, and
       the window bench is not in the crossings
     - medium
     - The guard leaves the window noise one LSB, two sigma at 0.5 LSB
       rms; the larger window tail lowers the noise; the window and noise
       benches are in the crossings
     - noise and window at ss_hot_1v08 (``signoff sim
       crossings/stillo_crossings.toml``), vn_window_uv 214.1 uV (0.51 LSB)
       against 208 uV, listed; window decide_ok and handover_ok 1
   * - F3
     - vn_uv rose from 98.7 to 102.6 uV at tt and from 98.3 to 104.2 uV at
       ff_hot with the window bias
     - low
     - Cause found and kept: the MOS-only equalize pulse is longer (6.50
       against 5.28 ns at tt), which shortens the integration window and
       lowers the integrated gain, while the pre-amplifier's own noise
       times its gain did not change (Stillo design notes, Section 1.46).
       The E6 row says so
     - noise at every corner (CI), 102.6, 100.8 and 104.2 uV at tt, ss_cold and ff_hot, the figures of the E6 row
   * - F4
     - The stale 'architecture table' row and datasheet item, and an
       offset item built on draws that no run gives
     - low
     - Row and item removed; the offset item gives the draws of the
       present design from its run (Stillo design notes, Section 1.44)
     - offset over 30 samples at tt (CI), samples 1 to 3 0.373, 1.170 and 2.734 mV, sigma 1.64 mV over 30
   * - F5
     - The comparator's layout is routed by a channel router of its
       script's own, and sprawls
     - medium
     - The sampling switch and the bias generator are drawn by short
       scripts with explicit placement and wires, sharing only the kit's
       drawing primitives. The comparator's redraw (folded tail array,
       matched input group, supply rails) is later work and listed
     - sample_switch and bias configurations, DRC and LVS clean (CI);
       comparator redraw listed in signoff/pending
   * - F6
     - The transistors' sine has a second harmonic at -66.2 dBc at tt that
       the model lacks
     - low
     - The DAC and switch benches give the held error and the ramp lag
       at five input levels; the lag of the DAC's tracking gates moves
       with the level, and the model now takes their resistance on a 25 mV
       grid and the reset delay of the held input
     - cdac and sample_switch at five levels at every corner (CI); model
       sndr_nyquist_db at every corner (CI)

2 Second review, by case
------------------------

The four cases of the second review of the plan are resolved as follows.

1. Fixed. The model bench draws the DAC's capacitors from the kit's
   mismatch section of each corner for five seeds and prints the worst
   SNDR.
2. Still open and listed. The suggested a = 0.5 and vcm = 0.60 V are
   built, and the cdac bench runs at ff_hot with 1.08 V in CI, but the
   reset PMOS still loses 0.21 LSB there (0.26 LSB before the equal holds).
3. Fixed. The equalize pulse is generated in the preamp and its width is
   printed at every corner.
4. Fixed. The controller updates the kept MSBs with dout, and the
   controller bench around the model runs the one-reading burst.
