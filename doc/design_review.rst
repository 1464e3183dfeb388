Stillo design review
====================

1 Findings
----------

The table below holds each finding of the review of the architecture, with its
failing case, severity, fix and the run that covers it. A run marked pending is
listed in signoff/pending.

+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| Id  | Failing case                             | Sev.   | Fix                                      | Run                                              |
+=====+==========================================+========+==========================================+==================================================+
| R1  | Window test with a far kept code puts    | high   | Attenuation capacitor (a = 0.5), vcm     | convert top_min_v and top_max_v (tt: 0.142 and   |
|     | the top plate below ground, and the      |        | 0.60 V, NMOS input pair, transmission-   | 0.959 V, schematic, signoff sim 2026-12-22; the  |
|     | reset NMOS turns on                      |        | gate reset                               | 0.15 V bound is missed by 8 mV); cdac bench      |
|     |                                          |        |                                          | charge lost, not yet in a CI row                 |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| R2  | vcm source in the tracking loop gives a  | medium | Decoupled vcm with keeper and divider    | cdac bench stretch rows: sample error 17.5 LSB   |
|     | 19 LSB sample error                      |        |                                          | at ss_cold against 0.25 LSB (0.09 to 0.17 LSB    |
|     |                                          |        |                                          | elsewhere), vcm droop 44 to 47 mV; wake and      |
|     |                                          |        |                                          | sleep pending                                    |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| R3  | Miller pre-amplifier does not recover    | medium | Equalization after each DAC edge, gain   | preamp bench recovery_ok: 1 at tt and ff_hot,    |
|     | from a 0.5 V overdrive                   |        | 20 to 40 at the strobe                   | 0 at ss_cold (1.08 and 1.32 V), schematic;       |
|     |                                          |        |                                          | convert conversion 7 lands at mid-scale (tt)     |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| R4  | en does not stop the controller          | medium | en gates the schedule and the strobe     | tests/rtl/tb_sar_ctrl.sv en-drop case (pytest);  |
|     |                                          |        |                                          | sleep bench pending                              |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| R5  | Sampling-switch distortion missing from  | medium | SNDR sine at bin 13, track error into    | sample_switch bench, not yet in a CI row; model  |
|     | the SNDR budget                          |        | the model                                | pending                                          |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| R6  | Delta energy ratio has a floor above     | medium | Floor stated, row stays stretch          | power bench pending                              |
|     | 0.70                                     |        |                                          |                                                  |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| S1  | SNDR row passes with no capacitor        | high   | Model applies fixed-seed unit mismatch   | model pending                                    |
|     | mismatch in the model                    |        | over several seeds, worst SNDR printed   |                                                  |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| S2  | Reset PMOS leaks at ff, 85 C, 1.08 V     | high   | a = 0.5 and vcm 0.60 V keep the top      | cdac bench at ff_hot with vdd 1.08 V: charge     |
|     | with the top plate at 1.145 V            |        | plate below 1.05 V                       | lost 0.51 LSB at 0.05 V, budget 0.1 LSB missed   |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| S3  | Controller cannot make an 8 ns equalize  | medium | Pulse generated by transistors in the    | preamp bench eq_width_ns, 5.2 to 8.5 ns over     |
|     | pulse                                    |        | preamp from the clock edge               | corners and crossings (schematic)                |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
| S4  | en dropped right after valid loses the   | medium | Kept MSBs updated on the same edge as    | tests/rtl/tb_sar_ctrl.sv burst case (pytest)     |
|     | kept MSBs                                |        | dout                                     |                                                  |
+-----+------------------------------------------+--------+------------------------------------------+--------------------------------------------------+
