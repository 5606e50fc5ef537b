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
from `signoff run signoff/padripple.toml` in a fresh clone under `.ci/run` of commit 84e7a6f,
extracted core. The figures in parentheses are those of the CI run before EN and the soft start
went in (commit 123dc12, extracted core), to show what moved. signoff's own table calls every
row "schematic", because four of the five blocks are.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection at 1 MHz, 10 mA, whole-circuit transient (dB) | at least 40 | 64.2 (79.1) | 59.6 (57.0) | 63.9 (81.6) |
| Start-up time from VIN at 1.62 V (us) | at most 100 | 72.0 (7.0) | 84.1 (11.8) | 59.7 (5.9) |
| Rejection at 1 MHz, 10 mA, trimmed code, AC (dB) | at least 40 | 64.0 (79.1) | 59.4 (57.0) | 63.8 (81.5) |
| Trimmed code | | 7 (8) | 7 (7) | 10 (10) |
| Rejection at 1 MHz, 10 mismatch samples each trimmed (dB) | at least 40 | 62.6 to 65.2 (73.9 to 87.3) | | |
| Trimmed code over those samples | | 6 to 10 (6 to 9) | | |
| Worst rejection 10 Hz to 1 MHz (dB) | at least 40 | 59.3 (63.3) | 53.9 (53.2) | 58.9 (64.3) |
| Improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 21.4 (35.9) | | |
| Rejection at 10 MHz, stretch (dB) | at least 30 | 55.5 (54.3) | 55.8 (54.6) | 56.4 (55.0) |
| Dropout at 10 mA (mV) | at most 300, slow | | 78.7 (84.9) | |
| Output error, no trim (mV) | at most 30 | 12.3 (7.4) | 10.4 (9.3) | 16.0 (7.0) |
| Output error, worst of 30 mismatch samples (mV) | at most 30 | 18.9 (13.9) | 17.0 (16.2) | 22.7 (13.1) |
| Output error with FF_EN low, codes 0, 8, 15 (mV) | at most 30 | 13.7 (8.9) | 11.9 (10.9) | 18.2 (8.5) |
| DC shift of VOUT over the 16 codes (mV) | at most 3, own limit | 0.43 (0.42) | 0.61 (0.61) | 1.22 (1.23) |
| Phase margin at 10 mA / 0 mA (deg) | at least 45 | 63.5 / 90.0 (64.7 / 90.0) | 57.4 / 90.0 (57.5 / 90.0) | 66.7 / 90.0 (69.0 / 90.0) |
| Phase margin at codes 0 and 15, worst (deg) | at least 45 | 58.5 (59.2) | 51.5 (51.3) | 62.0 (64.0) |
| Load step dip, 0.1 to 10 mA in 1 us (mV) | at most 60 | 2.2 (2.2) | 2.1 (2.1) | 2.8 (2.8) |
| Quiescent current at no load (uA) | at most 200, tt | 185.6 (179) | | |
| Summing amplifier phase margin, worst of 0 and 10 mA (deg) | at least 45 | 83.7 (83.3) | 84.3 (83.9) | 85.2 (85.3) |
| Same at codes 0 and 15, worst (deg) | at least 45 | 81.1 (81.0) | 81.7 (81.5) | 81.9 (82.0) |
| Bias current after a 1 us and 1 ms ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Pass device leakage, gate 0.25 V below VIN (uA) | at most 1, fast | | | 0.18 |

The start-up time is now the soft start's, about 60 to 85 us, and the rows that moved by more
than 3 dB or 10 % did so for two reasons. The rejection at tt and fast lost the deep null that
the lead capacitor had found on the old core (79 to 82 dB): the core's two new switches and the
error amplifier's level shift moved the cancelling path's phase, and the trim's 4 % steps now
leave 64 dB. The output error grew by 2 to 9 mV, because the level shift between the error
amplifier's mirror gate and d1 gives its two mirror devices different drain voltages
(doc/failures.rst, "Soft start below the error amplifier's input range"). Every row still holds
with room.

### Enable, shutdown and soft start

Project rows in signoff/padripple.toml, from the same CI run (extracted core).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VIN current with EN low, VOUT discharged (uA) | at most 1 | 0.003 | 0.0007 | 0.49 |
| EN falling to VOUT below 0.1 V, no load (ms) | at most 5 | 2.93 | 3.32 | 2.67 |
| EN rising to VOUT within 1 %, 10 mA (us) | at most 200 | 74.9 | 86.3 | 64.4 |
| Peak VIN current, no load, VIN ramp of 1 us (mA) | at most 40 | 24.5 | 20.5 | 31.7 |
| Peak VIN current, no load, VIN ramp of 1 ms (mA) | at most 40 | 17.8 | 19.6 | 13.6 |
| Peak VIN current, no load, EN rising (mA) | at most 40 | 24.5 | 20.5 | 31.7 |
| Bias current after EN rises 20 us after a 1 us ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Start guard released at the end of every start case (flag) | 1 | 1 | 1 | 1 |

Before the soft start, a 10 us supply ramp at no load drew 177 mA of inrush at tt, 108 mA at slow
and 171 mA at fast (extracted core). The planted faults divider_switch_missing (the VIN/3
divider's switch left out, 2.96 uA of standby at tt) and soft_start_no_cap (the ramp capacitor
left out, 182 mA of inrush at tt) are caught by the standby and inrush rows.

At the crossings, with the code still trimmed at 27 C and 1.8 V, rejection at 1 MHz is 59.3 dB
at ss, 1.98 V, -20 C and 64.5 dB at ff, 1.62 V, 85 C (worst in band 57.7 and 56.0 dB), from
`signoff run signoff/crossings.toml` on the extracted core. Each block's shortest benches at five
more crossings are in doc/crossings.rst, made outside CI by `make crossings` before EN and the
soft start went in; it has not been run again since.

The drawn core measures 201.4 x 145.4 um (29,272 um2). In `signoff run signoff/ffrc_core.toml`
it is clean in Magic's and KLayout's DRC, matches its schematic in netgen, and its summing
amplifier closes the loop from ea_out to pg at 12.0 MHz (tt), 10.7 MHz (slow) and 11.5 MHz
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

The figures below come from the model bench in the same CI run, extracted core. Both simulators
give the same figure to the printed digit.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Trimmed code | | 7 | 7 | 10 |
| Rejection at 1 MHz, model / transistors (dB) | | 63.94 / 63.96 | 59.41 / 59.42 | 63.80 / 63.83 |
| Model against transistors at 1 MHz, psrr_error_db (dB) | at most 3 | 0.02 | 0.02 | 0.03 |
| Rejection at 100 kHz, model / transistors (dB) | | 57.91 / 59.56 | 53.02 / 54.16 | 58.83 / 59.34 |
| Rejection at 3 MHz, model / transistors (dB) | | 45.07 / 44.93 | 45.24 / 45.56 | 46.43 / 46.04 |
| Model against transistors at 100 kHz and 3 MHz, psrr_judged_error_db (dB) | at most 3 | 1.65 | 1.14 | 0.51 |
| Model improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 21.4 | | |
| Load-step dip, model / transistors (mV) | | 2.38 / 2.28 | 2.24 / 2.12 | 2.66 / 2.69 |
| Dip ratio, model over transistors | 0.75 to 1.25 | 1.05 | 1.05 | 0.99 |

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
CI run of commit af9e3c2. That run failed at tt only in reading its waveform, where ngspice wrote
one time point twice (doc/failures.rst); the tt figures are those of the same waveform read again
with the repeated point dropped.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Code chosen by trim_search | | 7 | 11 | 11 |
| Best code of the 16-code AC sweep at the corner | | 7 | 11 | 11 |
| Rejection at 1 MHz after the search, transient (dB) | at least 40 | 63.6 | 65.4 | 64.5 |
| AC sweep's best less the rejection after the search (dB) | at most 1 | 0.35 | 0.50 | 0.38 |

At slow and fast the code differs from the production trim's 7 and 10, because this sweep runs at
the corner's own supply and temperature and not at 27 C and 1.8 V.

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
dropout benches sweep in slow transients from one operating point, and the trim search starts
its operating points from one solved in a run of its own (doc/failures.rst, "Cold operating
points under the kit's ngspice mode").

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
