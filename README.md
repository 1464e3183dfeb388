# Stillo

Stillo is a 10-bit, 1 MS/s SAR ADC on IHP SG13G2 with delta readout. The five
MSBs of the last code are kept, two window decisions test the new sample
against that 32-LSB range, and only the five LSBs are searched when it holds.

## 1 State

The converter is not signed off. The leaf blocks (spice/) and the controller
(rtl/sar_ctrl.sv) exist as a first cut. The whole converter does not run in
ngspice yet, because its first operating point fails. signoff/pending lists
every open row and part.

The figures below come from the preamp bench on the schematic at tt.

| Figure | Value |
|---|---|
| integrated gain at the strobe | 23.4 |
| 0.12 mV resolved after 0.5 V overdrive | yes |
| boosted current | 26.7 uA |
| low-bias current | 1.08 uA |
| off current | 49 nA (budget 10 nA, open) |
| equalize pulse width | 6.4 ns |

## 2 Tools

The project needs the installed sign-off command `signoff`. Only a last line
of SIGNOFF PASS is signed off.

    signoff sim signoff/stillo.toml preamp --corner tt
    python3 -m pytest -q tests
