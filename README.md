# padripple

padripple is a 1.2 V low-dropout regulator for SKY130 that feeds a radio and a biopotential ADC
from a shared, noisy 1.62 to 1.98 V rail. It delivers 0 to 10 mA into an off-chip 1 uF capacitor
(50 mOhm ESR). Feed-forward ripple cancellation keeps supply rejection above 40 dB out to 1 MHz.
A feed-forward amplifier senses VIN and drives the inverting input of a summing amplifier, so
that the pass gate follows VIN with gain 1 + gds/gm of the pass device and the ripple current
through it cancels. A 4-bit resistor bank trims the summing gain once per part at 27 C and 1.8 V.

```
 VIN ─┬──────────┬───────────────────────────────┬─────────────────┐
      │          │ VIN/3, DC coupled             │                 │
   [bias]──ib──>[feedforward_amp]──ffo──┐        │            [pass_stage]
   ^ EN │ run    ^ FF_EN                v (-)    │                 │ pfet_01v8, 2.4 mm
      │ │        │      [summing_amp + trim_bank]──────pg──────────┤ pull-up on pg until run
      │ └──>[soft_start]──ramp──┐  ^ TRIM[3:0]                      │
      └──ib──>[error_amp]──ea_out──>(+)                             ├── VOUT ── 1 uF + 50 mOhm, load
   VREF 0.6 V ─>│    ^ vfb ────────────────────────────────────────┘   (divider of gain 2)
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input rail |
| VSS | ground | 0 V | |
| VREF | input | 0.6 V | reference from the SoC |
| VOUT | output | 1.2 V, 0 to 10 mA | regulated output, 1 uF with 50 mOhm ESR off chip |
| EN | input | CMOS on VIN | regulator on when high, shutdown when low |
| FF_EN | input | CMOS on VIN | feed-forward path on when high |
| TRIM[3:0] | input | CMOS on VIN | static trim code of the summing gain, 8 by default |

EN low stops the bias core with its start-up injector held off, holds pg at VIN, opens every
resistive path from VIN or pg to VSS and discharges VOUT through about 1 kOhm. When EN rises, or
VIN comes up with EN tied to it, pg stays pulled up until the amplifiers' bias is ready. Then a
ramp made from VREF across a poly resistor charges a 9.6 pF capacitor, and the error amplifier
follows the lower of VREF and the ramp, so VOUT rises in about 60 us and the 1 uF draws 20 to
30 mA instead of the 108 to 177 mA it drew before (10 us supply ramp, extracted core).

## Results

ffrc_core is drawn (layout/ffrc_core.tcl), and every bench simulates its extraction with
capacitance. Bias, error amplifier and pass stage stay schematic. The extracted figures come from
`signoff run signoff/padripple.toml` in a fresh clone under `.ci/run`. The schematic figures in
parentheses come from `signoff run --only spec` on a copy of the same configuration whose ffrc_core
has no layout key, so that build/ffrc_core.spice is simulated. signoff's own table calls every
row "schematic", because three of the four blocks are.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection at 1 MHz, 10 mA, whole-circuit transient (dB) | at least 40 | 79.1 (60.9) | 57.0 (54.5) | 81.6 (62.4) |
| Start-up time (us) | at most 100 | 7.0 (7.1) | 11.8 (11.9) | 5.9 (6.0) |
| Rejection at 1 MHz, 10 mA, trimmed code, AC (dB) | at least 40 | 79.1 (60.9) | 57.0 (54.5) | 81.5 (62.4) |
| Trimmed code | | 8 (5) | 7 (3) | 10 (7) |
| Rejection at 1 MHz, 10 mismatch samples each trimmed (dB) | at least 40 | 73.9 to 87.3 (60.6 to 61.4) | | |
| Trimmed code over those samples | | 6 to 9 (2 to 7) | | |
| Worst rejection 10 Hz to 1 MHz (dB) | at least 40 | 63.3 (59.5) | 53.2 (51.2) | 64.3 (60.3) |
| Improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 35.9 (17.4) | | |
| Rejection at 10 MHz, stretch (dB) | at least 30 | 54.3 (53.1) | 54.6 (53.6) | 55.0 (53.9) |
| Dropout at 10 mA (mV) | at most 300, slow | | 84.9 (84.9) | |
| Output error, no trim (mV) | at most 30 | 7.4 (7.4) | 9.3 (9.3) | 7.0 (7.0) |
| Output error, worst of 30 mismatch samples (mV) | at most 30 | 13.9 (12.9) | 16.2 (15.2) | 13.1 (12.1) |
| Output error with FF_EN low, codes 0, 8, 15 (mV) | at most 30 | 8.9 (8.9) | 10.9 (10.9) | 8.5 (8.5) |
| DC shift of VOUT over the 16 codes (mV) | at most 3, own limit | 0.42 (0.42) | 0.61 (0.61) | 1.23 (1.23) |
| Phase margin at 10 mA / 0 mA (deg) | at least 45 | 64.7 / 90.0 (65.8 / 90.0) | 57.5 / 90.0 (59.7 / 90.0) | 69.0 / 90.0 (69.2 / 90.0) |
| Phase margin at codes 0 and 15, worst (deg) | at least 45 | 59.2 (60.8) | 51.3 (53.9) | 64.0 (64.6) |
| Load step dip, 0.1 to 10 mA in 1 us (mV) | at most 60 | 2.2 (2.2) | 2.1 (2.1) | 2.8 (2.7) |
| Quiescent current at no load (uA) | at most 200, tt | 179 (179) | | |
| Summing amplifier phase margin, worst of 0 and 10 mA (deg) | at least 45 | 83.3 (88.6) | 83.9 (88.5) | 85.3 (91.6) |
| Same at codes 0 and 15, worst (deg) | at least 45 | 81.0 (86.8) | 81.5 (86.6) | 82.0 (89.1) |
| Bias current after a 1 us and 1 ms ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Pass device leakage, gate 0.25 V below VIN (uA) | at most 1, fast | | | 0.18 |

The lead capacitor and R_ff0 were chosen on the extracted core, which is why the schematic
figures sit lower and trim to lower codes (doc/failures.rst, "Lead capacitor on the extracted
core").

At the crossings, with the code still trimmed at 27 C and 1.8 V, rejection at 1 MHz is 64.6 dB
at ss, 1.98 V, -20 C and 69.5 dB at ff, 1.62 V, 85 C (worst in band 57.8 and 60.3 dB), from
`signoff run signoff/crossings.toml` on the extracted core. Each block's shortest benches at five
more crossings are in doc/crossings.rst, made outside CI by `make crossings`.

The drawn core measures 201.4 x 144.6 um (29,111 um2). In `signoff run signoff/ffrc_core.toml`
it is clean in Magic's and KLayout's DRC, matches its schematic in netgen, and its summing
amplifier closes the loop from ea_out to pg at 12.1 MHz (tt), 10.8 MHz (slow) and 11.8 MHz
(fast) into a stand-in pass gate (a 3.56 pF kit MIM with 10 kOhm), against the 10 MHz that the
plan asks of it.

![The drawn core](doc/plots/ffrc_core.png)

## Model and start-up trim logic

padripple_model (model/padripple_model.sv) is the regulator's response in real numbers. The
model bench fits it at each corner from block runs of the transistor regulator, runs it in
Icarus and in Verilator, and compares it with the transistors' own AC run at 10 mA and the
trimmed code. The fit meets the transistors' rejection at 1 MHz at every code by construction, so
psrr_error_db mostly checks the time stepping. At 100 kHz and 3 MHz nothing in the fit meets the
transistors, and there the model is only judged: psrr_judged_error_db is the larger difference of
the two frequencies and the two simulators. The pass device's gm and gds follow its current,
tabled from 0.1 to 10 mA in the same bench run, so the model also gives the load-step dip of the
step bench's waveform (0.1 to 10 mA in 1 us), judged by its ratio to the transistors' dip.

The figures below come from the model bench on the schematic
(`signoff sim signoff/padripple.toml model --corner CORNER --schematic`), because the core's
layout was being redrawn. Both simulators give the same figure to the printed digit.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Trimmed code | | 4 | 3 | 7 |
| Rejection at 1 MHz, model / transistors (dB) | | 73.95 / 73.93 | 59.59 / 59.59 | 67.66 / 67.66 |
| Model against transistors at 1 MHz, psrr_error_db (dB) | at most 3 | 0.01 | 0.01 | 0.01 |
| Rejection at 100 kHz, model / transistors (dB) | | 56.99 / 57.35 | 52.37 / 52.12 | 57.07 / 57.52 |
| Rejection at 3 MHz, model / transistors (dB) | | 47.44 / 47.07 | 48.78 / 48.17 | 48.28 / 48.00 |
| Model against transistors at 100 kHz and 3 MHz, psrr_judged_error_db (dB) | at most 3 | 0.37 | 0.61 | 0.45 |
| Model improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 31.0 | | |
| Load-step dip, model / transistors (mV) | | 2.46 / 2.33 | 2.35 / 2.20 | 2.76 / 2.78 |
| Dip ratio, model over transistors | 0.75 to 1.25 | 1.05 | 1.07 | 0.99 |

Two parts of the model need more than one pole or one operating point. The error amplifier's
divider and VIN paths share four poles, fitted together to its block sweeps from 10 kHz to
10 MHz. They belong to the bias's sink filter (VIN moves the amplifier's tail current through
it), the amplifier's output node, and its mirror loaded by the summing amplifier's input pair,
and the last two can form a complex pair. With one pole the model's equations read 9.0 dB high
at 100 kHz and 7.6 dB high at 3 MHz at tt. The pass device's table matters because most of the
dip is the output settling lower at 10 mA, by the gate swing from 0.1 to 10 mA over the loop
gain, and a gm fixed at 10 mA makes that swing far too small (the model read 0.71 mV against
2.23 mV at tt). `make model-records` writes the model's long records (all 16 codes against
frequency, and three temperatures at the trimmed code) into doc/model_records.rst.

trim_search (rtl/trim_search.sv, doc/trim_logic.rst) moves the production search on chip. Its
testbench runs around the model in Icarus and in Verilator with 26 cases and a reset test, and
flow/run.py takes it through the OpenROAD flow on sky130hd at 32 MHz. The figures come from the
logic and flow benches in the same CI run, on the RTL and on the routed netlist.

| Figure | Limit | Value |
|---|---|---|
| Failures of the logic testbench and reset test, both simulators | 0 | 0 |
| Worst setup slack over slow and fast, 5 % derate (ns) | at least 0 | 11.85 |
| Worst hold slack over slow and fast, 5 % derate (ns) | at least 0 | 0.227 |
| Router violations | 0 | 0 |

The whole_logic bench runs the whole regulator, with ffrc_core extracted, in ngspice with
trim_search acting through d_cosim (Icarus) at reduced counts: 3 settling and 2 summed windows
of one ripple period a code, a 16 MHz clock, a 10 mV test ripple, and a behavioural synchronous
detector in the testbench. The figures come from the same CI run.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Code chosen by trim_search | | 8 | 13 | 10 |
| Best code of the 16-code AC sweep at the corner | | 8 | 13 | 10 |
| Rejection at 1 MHz after the search, transient (dB) | at least 40 | 79.4 | 65.5 | 82.1 |
| AC sweep's best less the rejection after the search (dB) | at most 1 | -0.37 | -0.38 | -0.56 |

At slow the code differs from the production trim's 7, because this sweep runs at the corner's
own supply and temperature (1.62 V, -20 C) and not at 27 C and 1.8 V.

## Datasheet and curves

[doc/datasheet.rst](doc/datasheet.rst) holds the pins, the electrical characteristics over the
three corners (doc/characteristics.rst, written by `make characteristics` from the last
`signoff run signoff/padripple.toml`), the trim procedure, the FF_EN mode and the typical
curves. `make plots` (doc/plots/make_plots.py) draws the curves, every one on the extracted core,
from the trim, loop and step benches and from the decks of sweeps/datasheet.toml, which CI does
not run. `make layout-plot` (layout/plot.py) draws the core's GDS.

![Supply rejection at tt](doc/plots/psrr_tt.png)

## Running it

The main job, the whole regulator starting up and rejecting a 1 MHz ripple at 10 mA in a
transient at the typical corner:

    make whole

The tests, the unit tests of the project's own measurement code and then `signoff run` on every
configuration in signoff/:

    make test

The drawn core alone, from the Magic script to DRC, LVS, extraction and its own bench:

    make layout
    signoff run signoff/ffrc_core.toml

CI runs `.ci/run`, which installs what it needs, builds the netlists from the xschem sources and
calls `make test`, which draws the core first. `make crossings` runs the block benches at the
corner crossings outside CI.

## Tools

The project needs ngspice (with its d_cosim bridge to Icarus), xschem, Magic, netgen, KLayout
(and its Python module, for the layout plot), Icarus Verilog, Verilator, Yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges the benches against the specification's limits (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. While signoff/pending has entries, the
verdict is SIGNOFF OPEN, and the last sign-off line of `make test` starts with
`SIGNOFF OPEN padripple (not signed off)`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: bias, error_amp, feedforward_amp, summing_amp, trim_bank, pass_stage |
| spice/ | ffrc_core and the padripple top, hand-written SPICE |
| layout/ | the Magic script that draws ffrc_core, and its plot |
| benches/ | ngspice decks, the trim and whole command benches and their measurement code |
| rtl/ | trim_search, the start-up trim logic (doc/trim_logic.rst) |
| flow/ | the OpenROAD flow script, configuration and constraints of trim_search |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| model/ | padripple_model, its testbench, the typical parameters and the records generator |
| sweeps/ | the crossings and datasheet configurations and the crossings table generator, outside CI |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, electrical characteristics and their generator, trim logic, model records, design review, design failures, the crossings table and plots |
