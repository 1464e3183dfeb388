# Stillo

Stillo is a 10-bit, 1 MS/s SAR ADC on IHP SG13G2 with delta readout. The five
MSBs of the last code are kept, two window decisions test the new sample
against that 32-LSB range, and only the five LSBs are searched when it holds.

## 1 State

The converter is not signed off; the last line of `signoff run` is SIGNOFF
OPEN. The leaf blocks (spice/) and the controller (rtl/sar_ctrl.sv) exist as a
first cut, and the whole converter converts the step sequence at tt.
signoff/pending lists every open row and part.

The figures below are from the schematic at tt, through `signoff sim` on
2026-12-22 (convert and preamp benches).

| Figure | Value | Run |
|---|---|---|
| convert.failures (function_typical) | 0 of 9 conversions | convert, tt, schematic |
| convert.max_err_lsb | 0.25 LSB | convert, tt, schematic |
| convert.top_min_v, top_max_v | 0.142 V, 0.959 V | convert, tt, schematic |

| Preamp figure | Value |
|---|---|
| integrated gain at the strobe | 23.4 |
| 0.12 mV resolved after 0.5 V overdrive | yes |
| boosted current | 26.7 uA |
| low-bias current | 1.08 uA |
| off current | 49 nA (budget 10 nA, open) |
| equalize pulse width | 6.4 ns |

The block benches at every corner and at the supply crossings are recorded
in the design notes, Section 3, with the block budgets that they miss.

## 2 Tools

The project needs the installed sign-off command `signoff`. Only a last line
of SIGNOFF PASS is signed off.

The main job runs the converter on the convert sequence at tt and prints each
code and its path. The second command runs the tests and the whole sign-off.

    make sim BENCH=convert CORNER=tt
    make test
