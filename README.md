# Stillo

Stillo is a 10-bit, 1 MS/s SAR ADC on IHP SG13G2 for the diagnostics monitor
of an optical transceiver. It converts 0 to 0.9 V from a 16 MHz clock in 16
cycles a conversion. Its technique is delta readout: the five MSBs of the last
code are kept, two window decisions test the new sample against that 32-LSB
range, and only the five LSBs are searched when it holds (seven decisions in
place of ten). Otherwise a full search follows in the same 16 cycles. The
kept MSBs survive power-down, so the first conversion after a wake-up can
already take the delta path.

## 1 Design

The converter is single-ended, with bottom-plate sampling on a binary DAC in
MSB, LSB and window sections. An attenuation capacitor keeps the top plate
between 0.17 and 1.02 V on every path, so the transmission-gate reset to vcm
(0.60 V) never conducts in a window test. The comparator is a two-stage
Miller pre-amplifier, equalized after each clock edge, followed by a
StrongARM latch. The pre-amplifier is boosted for the decisions of a full
search and of the LSB search, takes the two window decisions of a delta
conversion at a window bias of about two thirds of that current, and trickles while
no decision follows, so a delta conversion costs about two thirds of a full
one. The two window tests sit one LSB inside the kept range (at 32M + 1 and
32M + 31), so a window decision that errs by less than 2 LSB costs a
fallback and never a code. The pre-amplifier and latch (one KLayout script,
with a common-centroid input pair), the sampling switch and the bias
generator are drawn with the kit's PCells, and every converter bench
simulates their extracted netlists. The DAC is still a schematic.
A SystemVerilog controller runs the search and is co-simulated in ngspice
through d_cosim.

```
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
```

The sources are laid out as follows.

| Path | Content |
|---|---|
| spice/ | leaf blocks sample_switch, cdac, preamp, latch, bias; comparator and stillo above them |
| scripts/make_cdac.py | generator of spice/cdac.sp, which is committed |
| scripts/layout_*.py | drawings of the comparator core, sampling switch and bias generator (build/gds), their pictures in doc/, and the kit's drawing primitives that they share (layout_ihp.py) |
| rtl/ | controller and its d_cosim wrapper |
| model/ | real-number model of the converter, its stimuli and the block decks of the model bench |
| benches/ | ngspice decks of the benches of signoff/stillo.toml and signoff/comparator.toml, and the controller's Icarus benches (benches/rtl) |
| flow/ | the controller's stock OpenROAD flow: configuration, SDC and the script that prints its figures |
| signoff/ | the converter's configuration (kind models) and one of kind analog for each drawn block (comparator, sample_switch, bias), with the locked limits |
| mismatch/ | converter runs on mismatch samples, outside CI (make edges-mismatch) |
| crossings/ | block benches at the supply, temperature and passive crossings, outside CI |
| measure/ | post scripts that make the figures from the bench records, and the model and controller bench commands |
| scripts/plots.py | datasheet figures and characteristics table from a sign-off run |
| tests/ | pytest tests of the scripts and the model, the planted faults |
| doc/ | datasheet, design notes and design review |

## 2 Results

Every row of the specification is met at every corner. The CI run of
commit 896efd3 on a clean clone (`bash .ci/run`, empty HOME, 04:04 to 04:48 UTC on 2026-12-24,
report in build/signoff/stillo/report.json) ended in SIGNOFF PASS for the
converter and for each drawn block (comparator core, sampling switch and
bias generator), with every planted fault caught. It took 43 min 25 s of
wall time and 217.7 CPU minutes on 8 cores, 40.1 times the convert
bench at tt alone (326.0 CPU seconds beside it), against the budget of
29 such runs in the design notes (Section 2.4), which it misses and which
signoff/pending lists. Only a last line of SIGNOFF PASS is signed off, and
the CI run of each landing gives the verdict that stands. The last release
run (`signoff run --release`) predates the window bias and was not
repeated.

The table below gives each row of the specification as that run measured
it. Transistor rows simulate the pre-amplifier, latch, sampling switch and
bias generator as the extracted netlists of their drawings, and the DAC as
its schematic with estimated wire loads. Model rows come from the
real-number model with parameters from block runs at the same corner. Where
a row holds at every corner, the worst of tt, ss_cold and ff_hot is given.
The datasheet (doc/datasheet.rst) gives every row with its minimum, typical
and maximum, from the same run.

| Row | Figure | Limit | Worst value | Source |
|---|---|---|---|---|
| function_typical | convert.failures | 0 | 0 of 9 conversions, tt | transistors |
| function | convert.failures | 0 | 0 of 9 conversions | transistors |
| linearity | dc.max_err_lsb | 1 LSB | 0.86 LSB, ss_cold | transistors |
| linearity_mismatch | dc.max_err_lsb | 1 LSB | 0.60 LSB, 5 samples at tt | transistors |
| delta_match | delta.max_diff_lsb | 1 LSB | 1 LSB, ff_hot | transistors |
| delta_path | delta.fallbacks | 0 | 0 | transistors |
| wake | wake.max_diff_lsb | 1 LSB | 0 LSB | transistors |
| noise | noise.vn_uv | 260 uV | 104.2 uV, ff_hot, .noise estimate | extracted core |
| sndr | model.sndr_db | 55 dB | 57.31 dB, ss_cold, worst of 5 seeds, coherent -1 dBFS sine of about 12.7 kHz (13 cycles in 1024 samples) at 1 MS/s | model |
| power | power.full_uw | 150 uW | 38.01 uW, tt | transistors |
| sleep | sleep.i_ua | 0.5 uA | 0.079 uA, tt | transistors |
| model_match | model.max_diff_lsb | 1 LSB | 0 LSB | model and transistors |
| startup | startup.settle_ns | 400 ns | 285 ns, ss_cold, boosted state | transistors |
| logic_bench | rtl.failures | 0 | 0 of 160307 checks | controller RTL around the model |
| logic_reset | rtl.reset_unknowns | 0 | 0 | controller RTL |
| flow_violations | flow.violations | 0 | 0 | routed controller |
| flow_slack_slow | flow.slack_slow_ns | 0 ns | 0.423 ns | routed controller |
| flow_slack_fast | flow.slack_fast_ns | 0 ns | 0.179 ns | routed controller |
| dac_sndr (project row) | dacmodel.sndr_db | 55 dB | 60.35, ss_cold dB | model, DAC and switch alone |
| delta_energy (stretch) | power.delta_ratio | 0.70 | 0.695, ss_cold (0.686 at tt, 0.684 at ff_hot) | transistors |
| offset_sigma (stretch) | offset.vos_mv | 3 mV | 1.64 mV, 30 samples at tt | transistors |
| window_edges (stretch) | edges.max_diff_lsb | 1 LSB | 0 LSB, tt | transistors |

The two window tests of a delta conversion sit one LSB inside the kept
range, so a window decision that errs by less than 2 LSB costs a fallback
and never a code. The window decisions are taken at a window bias of 15
tail units against 25 boosted, which keeps the trip point at the window
bias within 0.91 LSB of the boosted one on every one of 30 mismatch
samples at tt, and the window-edge sequence on five mismatch samples of
the transistors coded every input as its full search did (design notes,
Section 1.47). A delta conversion costs 0.686 of a full one at tt (26.06 against 38.01 pJ) of a full one.

signoff/pending holds the block budgets and crossings that are missed, two
model terms, the SNDR near Nyquist at ss_cold (a sine of about 487 kHz,
499 cycles in 1024 samples), the flow's left-out density
markers, the comparator's redraw and the CI budget, each with its reason.
Four planted faults are run: two DAC slips (crossed driver inputs of bits
4 and 3, caught by function_typical, and a DAC port list that names b7
before b8, caught by dac_sndr through the model), the inverted window test
in the controller (logic_bench) and a gate swap in the drawn core (LVS).

## 3 Tools

The project needs the installed sign-off command `signoff`, with ngspice 45,
Icarus Verilog, Verilator, Yosys, Magic, netgen and KLayout on the path, and
the IHP SG13G2 PDK under PDK_ROOT. `signoff` is the project's sign-off, and
only a last line of SIGNOFF PASS from it is signed off. The Python packages
of the post scripts and tests are pinned in requirements.txt, which `make`
installs before its first simulation or test. The layout script runs under
$PYTHON_EXE, which has the klayout module, or python3 where it is unset.

The first command runs the converter on the convert sequence at tt and
prints each code and its path. The second builds the layout, runs the tests
and signs off every configuration in signoff/, as CI does (.ci/run).

    make sim BENCH=convert CORNER=tt
    make test

`make layout` draws the comparator core, the sampling switch and the bias
generator, `make edges-mismatch` runs the window-edge sequence on the
transistors for five mismatch samples at tt, and `make crossings` runs
every block bench at the six crossing corners, and convert and dc at ss,
-40 C, 1.08 V with bcs passives, and writes build/crossings/summary.txt
(about 30 minutes on 8 cores). `make model CORNER=ss_cold` runs the model
bench at one corner (its block runs, the transistor ramp and the model in
Icarus, about 11 CPU minutes), `make flow` runs the controller
through the kit's stock OpenROAD flow into build/flow and prints its
violations and slacks, and `make datasheet` draws the datasheet's figures
and writes its characteristics table from the last sign-off run in
build/signoff/stillo; the committed ones are from the CI run named in
the datasheet. The plots need matplotlib, pinned in requirements.txt. The block budgets of the architecture are
stretch rows of the project's own configuration, printed at every corner.
The design notes keep each failure met on the way, the SNDR budget, the
crossing results and the simulation cost.
