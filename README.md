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
capacitance. Bias, soft start, error amplifier and pass stage stay schematic. The figures come
from the CI run of ad7914a, `signoff run signoff/padripple.toml` in a fresh clone under `.ci/run`, extracted
core. The figures in parentheses are those of the CI run of 568864e, before the error amplifier
was reworked, to show what moved. signoff's own table calls every row "schematic", because four
of the five blocks are.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection at 1 MHz, 10 mA, whole-circuit transient (dB) | at least 40 | 71.5 (64.2) | 61.1 (59.6) | 68.5 (63.9) |
| Start-up time from VIN at 1.62 V (us) | at most 100 | 79.1 (72.0) | 91.9 (84.1) | 67.6 (59.7) |
| Rejection at 1 MHz, 10 mA, trimmed code, AC (dB) | at least 40, and 60 of our own | 71.3 (64.0) | 61.1 (59.4) | 68.4 (63.8) |
| Trimmed code | | 9 (7) | 7 (7) | 11 (10) |
| Rejection at 1 MHz, 10 mismatch samples each trimmed (dB) | at least 40 | 69.3 to 77.3 (62.6 to 65.2) | | |
| Trimmed code over those samples | | 7 to 10 (6 to 10) | | |
| Worst rejection 10 Hz to 1 MHz (dB) | at least 40 | 58.8 (59.3) | 53.2 (53.9) | 58.0 (58.9) |
| Improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 27.4 (21.4) | | |
| Rejection at 10 MHz, stretch (dB) | at least 30 | 56.1 (55.5) | 56.2 (55.8) | 56.6 (56.4) |
| Dropout at 10 mA (mV) | at most 300, slow | | 85.0 (78.7) | |
| Output error, no trim (mV) | at most 30 | 2.9 (12.3) | 3.0 (10.4) | 4.6 (16.0) |
| Output error, worst of 30 mismatch samples (mV) | at most 30, and 15 of our own | 10.1 (18.9) | 10.2 (17.0) | 11.2 (22.7) |
| Output error with FF_EN low, codes 0, 8, 15 (mV) | at most 30 | 4.1 (13.7) | 4.3 (11.9) | 5.9 (18.2) |
| DC shift of VOUT over the 16 codes (mV) | at most 3, own limit | 0.31 (0.43) | 0.48 (0.61) | 1.04 (1.22) |
| Output noise 10 Hz to 100 kHz, 10 mA, .noise estimate (uVrms) | at most 30, own limit, tt | 26.7 (52.0) | | |
| Phase margin at 10 mA / 0 mA (deg) | at least 45 | 63.4 / 89.9 (63.5 / 90.0) | 58.5 / 89.9 (57.4 / 90.0) | 69.6 / 90.0 (66.7 / 90.0) |
| Phase margin at codes 0 and 15, worst (deg) | at least 45 | 59.7 (58.5) | 53.9 (51.5) | 66.1 (62.0) |
| Load step dip, 0.1 to 10 mA in 1 us (mV) | at most 60 | 2.2 (2.2) | 2.1 (2.1) | 2.9 (2.8) |
| Quiescent current at no load (uA) | at most 200, tt | 193.6 (185.6) | | |
| Summing amplifier phase margin, worst of 0 and 10 mA (deg) | at least 45 | 81.4 (83.7) | 82.3 (84.3) | 81.6 (85.2) |
| Same at codes 0 and 15, worst (deg) | at least 45 | 79.1 (81.1) | 79.9 (81.7) | 78.8 (81.9) |
| Bias current after a 1 us and 1 ms ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Pass device leakage, gate 0.25 V below VIN (uA) | at most 1, fast | | | 0.18 |

Three things moved the figures. The soft start's amplifier had put VIN ripple on VREF through its
input's overlap capacitance, which cost the cancellation its depth; its pair is now a third of
the width (doc/failures.rst, "Cancellation depth lost to VIN ripple on VREF", with the trace of
every part added for EN). The error amplifier's level shift is matched on both sides, so its
mirror drains sit at one voltage and the output error fell to a quarter. For noise, its mirror
is 16/8, its pair 160/2, its tail 16 uA and the output divider 10 uA, which costs 8 uA of
quiescent current. The larger pair needed a larger divider capacitor and a larger ramp input,
and the bank was re-centred with R_ff0 at 29 bank units. The start-up at slow is 8 us longer,
because the ramp input now takes the tail from a pair of twice the area.

The output noise is a .noise estimate at tt with FF_EN high, 10 mA and code 8, and includes the
thermal noise of the testbench's 10 kOhm source on VREF (8.1 uVrms). The largest contributors
are the error amplifier's mirror (11.9 and 11.4 uVrms for its two devices) and the two legs of
the output divider (10.0 uVrms each), from a .noise run that integrates each source on its own
(tt, extracted core, the netlists of ad7914a, run outside CI). The kit's poly resistors make 4kTR in this ngspice to
within 0.1 % (row resistor_thermal_noise).

CI took 1066 s (17.8 minutes) for that run on 8 cores (2472 s before the dc, modes and dropout benches swept in transients).

### Enable, shutdown and soft start

Project rows in signoff/padripple.toml, from the same CI run (extracted core).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VIN current with EN low, VOUT discharged (uA) | at most 1 | 0.003 | 0.0007 | 0.49 |
| EN falling to VOUT below 0.1 V, no load (ms) | at most 5 | 2.91 | 3.28 | 2.64 |
| EN rising to VOUT within 1 %, 10 mA (us) | at most 200 | 82.0 | 94.0 | 72.3 |
| Peak VIN current, no load, VIN ramp of 1 us, VREF rising with VIN (mA) | at most 40 | 24.3 | 20.2 | 28.9 |
| Peak VIN current, no load, VIN ramp of 1 ms, VREF rising with VIN (mA) | at most 40 | 18.1 | 20.3 | 13.5 |
| Peak VIN current, no load, EN rising (mA) | at most 40 | 24.2 | 20.2 | 37.4 |
| Bias current after EN rises 20 us after a 1 us ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Start guard released at the end of every start case (flag) | 1 | 1 | 1 | 1 |

With VREF already at 0.6 V when VIN ramps, the spike at run release is larger at fast, and in
mismatch samples it passes 40 mA.

Before the soft start, a 10 us supply ramp at no load drew 177 mA of inrush at tt, 108 mA at slow
and 171 mA at fast (extracted core). The planted faults divider_switch_missing (the VIN/3
divider's switch left out) and soft_start_no_cap (the ramp capacitor left out) are caught by the
standby and inrush rows.

At the crossings, with the code still trimmed at 27 C and 1.8 V, rejection at 1 MHz is 63.1 dB
at ss, 1.98 V, -20 C and 67.6 dB at ff, 1.62 V, 85 C (worst in band 54.8 and 56.5 dB), from
`signoff run signoff/crossings.toml` on the extracted core in the same CI run. Each block's
shortest benches at five more crossings are in doc/crossings.rst, made outside CI by
`make crossings` at commit 93d1e22, with no miss.

The drawn core measures 201.4 x 145.3 um (29,272 um2). In `signoff run signoff/ffrc_core.toml` it is clean in Magic's
and KLayout's DRC, matches its schematic in netgen, and its summing amplifier closes the loop from
ea_out to pg at 12.7 MHz (tt), 11.3 MHz (slow) and 12.3 MHz (fast) into a stand-in pass gate (a 3.56 pF kit MIM with 10 kOhm), against the
10 MHz that the plan asks of it.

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

The figures below come from the model bench in the same CI run, extracted core. Both simulators
give the same figure to the printed digit.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Trimmed code | | 9 | 7 | 11 |
| Rejection at 1 MHz, model / transistors (dB) | | 71.28 / 71.27 | 61.04 / 61.06 | 68.38 / 68.41 |
| Model against transistors at 1 MHz, psrr_error_db (dB) | at most 3 | 0.007 | 0.014 | 0.033 |
| Rejection at 100 kHz, model / transistors (dB) | | 57.35 / 58.92 | 52.36 / 53.26 | 55.66 / 58.48 |
| Rejection at 3 MHz, model / transistors (dB) | | 48.04 / 48.57 | 48.59 / 49.89 | 51.11 / 49.54 |
| Model against transistors at 100 kHz and 3 MHz, psrr_judged_error_db (dB) | at most 3 | 1.57 | 1.30 | 2.82 |
| Model improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 27.4 | | |
| Load-step dip, model / transistors (mV) | | 2.24 / 2.18 | 2.20 / 2.10 | 3.19 / 2.85 |
| Dip ratio, model over transistors | 0.75 to 1.25 | 1.03 | 1.05 | 1.12 |

The judged error at fast, 2.82 dB at 100 kHz, is close to its 3 dB: there the transistors reject
more than the model. It was 0.51 dB before the error amplifier was reworked, and the cause has not
been traced.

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
detector in the testbench. It starts from the regulating operating point, since the soft start
would put 130 us before the search and the whole bench covers start-up. The figures come from the
same CI run.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Code chosen by trim_search | | 8 | 12 | 12 |
| Best code of the 16-code AC sweep at the corner | | 9 | 12 | 12 |
| Rejection at 1 MHz after the search, transient (dB) | at least 40 | 70.8 | 76.2 | 69.1 |
| AC sweep's best less the rejection after the search (dB) | at most 1 | 0.52 | -0.60 | 0.20 |

At slow and fast the code differs from the production trim's 7 and 11, because this sweep runs at
the corner's own supply and temperature and not at 27 C and 1.8 V. At slow the transient reads
0.6 dB above the AC sweep's best, which the row allows.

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

signoff runs ngspice in the kit's mode (`ngbehavior=hsa`), where every operating point and every
point of a dc sweep starts cold and this regulator's needs gmin stepping, so the dc, modes and
dropout benches sweep in slow transients from one operating point, and the trim search, the trim
bench and the model bench start their operating points from one solved in a run of its own
(doc/failures.rst, "Cold operating points under the kit's ngspice mode").

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: bias, soft_start, error_amp, feedforward_amp, summing_amp, trim_bank, pass_stage |
| spice/ | ffrc_core and the padripple top, hand-written SPICE |
| layout/ | the Magic script that draws ffrc_core, and its plot |
| benches/ | ngspice decks, the trim and whole command benches and their measurement code |
| rtl/ | trim_search, the start-up trim logic (doc/trim_logic.rst) |
| flow/ | the OpenROAD flow script, configuration and constraints of trim_search |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| model/ | padripple_model, its testbench, the typical parameters and the records generator |
| sweeps/ | the crossings and datasheet configurations, the crossings table generator and the trace of the cancelling path, outside CI |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, electrical characteristics and their generator, trim logic, model records, design review, design failures, the crossings table and plots |
