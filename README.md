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
      │          ^ FF_EN                v (-)    │                 │ pfet_01v8, 2.4 mm
      │          │      [summing_amp + trim_bank]──────pg──────────┤
      └──ib──>[error_amp]──ea_out──>(+)   ^ TRIM[3:0]              ├── VOUT ── 1 uF + 50 mOhm, load
   VREF 0.6 V ─>│    ^ vfb ────────────────────────────────────────┘   (divider of gain 2)
```

## Results

All figures come from `signoff run signoff/padripple.toml` (and `signoff/crossings.toml` for the
crossings) on the schematic netlists, with estimated wire loads. None comes from an extracted
layout yet, because the core is not drawn.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection at 1 MHz, 10 mA, whole-circuit transient (dB) | at least 40 | 59.6 | 52.7 | 60.8 |
| Start-up time (us) | at most 100 | 8.0 | 12.6 | 7.2 |
| Rejection at 1 MHz, 10 mA, trimmed code, AC (dB) | at least 40 | 59.6 | 52.7 | 60.8 |
| Trimmed code | | 6 | 4 | 8 |
| Worst rejection 10 Hz to 1 MHz (dB) | at least 40 | 56.5 | 49.0 | 56.0 |
| Improvement from the feed-forward path at 1 MHz (dB) | at least 15, tt | 20.0 | | |
| Rejection at 10 MHz, stretch (dB) | at least 30 | 53.2 | 53.6 | 54.8 |
| Dropout at 10 mA (mV) | at most 300, slow | | 85.4 | |
| Output error, no trim (mV) | at most 30 | 4.8 | 7.6 | 7.1 |
| Output error, worst of 30 mismatch samples (mV) | at most 30 | 12.1 | 15.0 | 13.0 |
| Phase margin at 10 mA / 0 mA (deg) | at least 45 | 61.4 / 90.0 | 58.9 / 90.0 | 64.9 / 90.2 |
| Load step dip, 0.1 to 10 mA in 1 us (mV) | at most 60 | 2.9 | 2.7 | 4.9 |
| Quiescent current at no load (uA) | at most 200, tt | 169 | | |
| Summing amplifier phase margin, worst of 0 and 10 mA (deg) | at least 45 | 84.8 | 83.9 | 77.5 |
| Bias current after a 1 us and 1 ms ramp, over its operating point | at least 0.95 | 0.9999 | 0.9999 | 1.0000 |
| Pass device leakage, gate 0.25 V below VIN (uA) | at most 1, fast | | | 0.18 |

At the crossings, with the code still trimmed at 27 C and 1.8 V, rejection at 1 MHz is 57.4 dB
at ss, 1.98 V, -20 C and 57.1 dB at ff, 1.62 V, 85 C (worst in band 52.4 and 53.2 dB).

The rows of the model and of the start-up trim logic are not built yet. signoff/pending lists
them with everything else that is still open.

![Supply rejection at tt](doc/plots/psrr_tt.png)

![Loop gain at tt](doc/plots/loop_tt.png)

The plots come from `make plots` (doc/plots/make_plots.py), which runs the trim and loop benches
at tt on the schematic.

## Running it

The main job, the whole regulator starting up and rejecting a 1 MHz ripple at 10 mA in a
transient at the typical corner:

    make whole

The tests, the unit tests of the project's own measurement code and then `signoff run` on every
configuration in signoff/:

    make test

CI runs `.ci/run`, which installs what it needs, builds the netlists from the xschem sources and
calls `make test`.

## Tools

The project needs ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges the benches against the specification's limits (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. While signoff/pending has entries, the
verdict is SIGNOFF OPEN, and the last sign-off line of `make test` starts with
`SIGNOFF OPEN padripple (not signed off)`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: bias, error_amp, feedforward_amp, summing_amp, trim_bank, pass_stage |
| spice/ | ffrc_core and the padripple top, hand-written SPICE |
| benches/ | ngspice decks, the trim and whole command benches and their measurement code |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review, design failures and plots |
