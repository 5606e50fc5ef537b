padripple: 1.2 V low-dropout regulator with feed-forward ripple cancellation
=============================================================================

padripple is a 1.2 V, 10 mA low-dropout regulator for SKY130. It feeds a radio and a
biopotential ADC from a shared 1.8 V rail (1.62 to 1.98 V) that also carries a buck converter, a
charger and a digital core, and it keeps supply rejection above 40 dB from DC to 1 MHz. A plain
PMOS regulator loses its rejection once the error amplifier runs out of loop gain, a few hundred
kilohertz up. padripple adds feed-forward ripple cancellation: a feed-forward amplifier copies
the ripple on VIN, and a summing amplifier adds that copy to the error amplifier's output at the
pass gate, so the gate follows VIN with gain 1 + gds/gm of the pass device and no ripple current
flows into the output. A 4-bit resistor bank trims the summing gain once per part.

The output needs an off-chip 1 uF capacitor with an ESR of about 50 mOhm. VREF is a 0.6 V
reference from the SoC.

Block diagram
-------------

::

    VIN ─┬───────────┬──────────────────────────────┬──────────────────┐
         │           │ VIN/3, DC coupled            │                  │
      [bias]──ib──>[feedforward_amp]──ffo──┐        │             [pass_stage]
      ^ EN │ run     ^ FF_EN               v (-)    │                  │ pfet_01v8
         │ │         │         [summing_amp + trim_bank]─────pg────────┤ pull-up until run
         │ └──>[soft_start]──ramp──┐     ^ TRIM[3:0]                   │
         └──ib──>[error_amp]──ea_out──>(+)                             ├── VOUT
     VREF 0.6 V ──>│     ^ vfb ────────────────────────────────────────┘   (divider of 2)

The feed-forward amplifier, the summing amplifier and the trim bank form one drawn, matched
core (ffrc_core). Bias, soft start, error amplifier and pass stage are schematic views.

Pins
----

=========  =========  ==================  ==================================================
Pin        Direction  Level               Function
=========  =========  ==================  ==================================================
VIN        supply     1.62 to 1.98 V      input rail
VSS        ground     0 V
VREF       input      0.6 V               reference, through the SoC's own source impedance
VOUT       output     1.2 V, 0 to 10 mA   regulated output, 1 uF with 50 mOhm ESR off chip
TRIM[3:0]  input      CMOS on VIN         static trim code of the summing gain, default 8
FF_EN      input      CMOS on VIN         feed-forward path on when high
EN         input      CMOS on VIN         regulator on when high, shutdown when low
=========  =========  ==================  ==================================================

Electrical characteristics
--------------------------

The table below is written by ``make characteristics`` (doc/characteristics.py) from the last
``signoff run signoff/padripple.toml`` of CI. Conditions are those of each bench: VIN fed
through 0.1 Ohm, VREF 0.6 V through 10 kOhm, 1 uF with 50 mOhm ESR at the output, and the
corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff,
1.98 V, 85 C, low resistors and capacitors). Each row says whether it comes from the extracted
core, a schematic or the model.

.. include:: characteristics.rst

Operation
---------

The error amplifier compares half of VOUT with VREF and drives ea_out. The summing amplifier
sets the pass gate to pg = (1 + r) ea_out - r ffo, where r is the ratio of its feedback resistor
to the feed-forward resistor plus the trim bank. The feed-forward amplifier senses VIN through a
VIN/3 divider with a lead capacitor across its upper leg, so ffo carries an inverted copy of the
ripple. With the right r, pg carries VIN's ripple times 1 + gds/gm and the pass device's current
does not move. The path is DC coupled, so the cancellation that the trim sets at 1 MHz also
holds down to DC.

The trim corrects the magnitude of the cancelling path only. What is left at the trimmed code is
the phase error of the path and the supply coupling of the amplifiers themselves, which is why
the rejection at the trimmed code differs between corners.

Enable and shutdown
-------------------

EN is a CMOS input on VIN, buffered by two inverters in the bias block. With EN low the bias
core is stopped (nb held at VSS, and the start-up stack opened at VIN with sx held at VSS, so
the injector cannot turn on), pg is pulled to VIN, the VIN/3 divider and R_f's summing end are
opened, the soft start's reference current is switched off, and VOUT is discharged through about
1 kOhm. The table gives the shutdown figures at no load (shutdown bench, CI run of ad7914a, extracted core).

==========================================  ==========  =========  =========  =========
Figure                                      Limit       tt         slow       fast
==========================================  ==========  =========  =========  =========
VIN current with EN low, VOUT discharged    1 uA        0.003 uA   0.0007 uA  0.49 uA
Time from EN falling to VOUT below 0.1 V    5 ms        2.91 ms    3.28 ms    2.64 ms
==========================================  ==========  =========  =========  =========

Soft start
----------

When EN rises, or VIN comes up with EN tied to it, pg's pull-up in the pass stage stays on until
run rises. run is EN and a ready flag taken from a replica of one amplifier sink on the filtered
bias gate, compared with an eighth of the bias mirror's current, so the pass device cannot
conduct before the amplifiers are biased. At run the soft start releases a ramp: a small
amplifier forces VREF across 600 kOhm of poly resistor, and an eighth of that 1 uA charges
9.6 pF of MIM. The error amplifier has a third input on the ramp beside its VREF input and
follows the lower of the two, and the ramp is clamped 0.5 to 0.8 V above VREF, where that input
is off and adds no offset. The error amplifier's mirror has a level shift, matched on both sides,
so that its inputs work from 0 V, and a start-up diode that lets the input pair's current charge
the mirror's gates at power-up. While the ramp runs a start clamp with a std-Vt pair sinks current from the summing
node if vfb gets ahead of the ramp, because below vfb of about 0.35 V the error amplifier's
output cannot rise far enough to hold the pass device off. The clamp's tail is cut once the ramp
is past about 0.6 V.

VOUT rises at about 25 mV/us, so the 1 uF draws 20 to 40 mA. The table gives the figures of the
enable, inrush and whole benches (CI run of ad7914a, extracted core).

=================================================================  ==========  =========  =========  =========
Figure                                                             Limit       tt         slow       fast
=================================================================  ==========  =========  =========  =========
Peak VIN current, no load, VIN ramp of 1 us, VREF rising with VIN  40 mA       24.3 mA    20.2 mA    28.9 mA
Peak VIN current, no load, VIN ramp of 1 ms, VREF rising with VIN  40 mA       18.1 mA    20.3 mA    13.5 mA
Peak VIN current, no load, EN rising                               40 mA       24.2 mA    20.2 mA    37.4 mA
Time from EN rising to VOUT within 1 %, 10 mA                      200 us      82.0 us    94.0 us    72.3 us
Time from VIN at 1.62 V to VOUT within 1 %, 10 mA                  100 us      79.1 us    91.9 us    67.6 us
=================================================================  ==========  =========  =========  =========

With VREF already at 0.6 V when VIN ramps, the spike at run release is larger at fast, and in
mismatch samples it passes 40 mA.

Before the soft start, a 10 us supply ramp at no load drew 177 mA at tt, 108 mA at slow and
171 mA at fast into the output capacitor (extracted core).

Trim
----

The code sets the bank in series with the feed-forward resistor. Each set bit shorts its part
of the bank, so code 15 gives the largest summing gain from ffo and code 0 the smallest.
TRIM[3:0] is static, and a change of code moves the DC output by at most 1.04 mV (modes bench,
fast, CI run of ad7914a, extracted core).

Production trim
~~~~~~~~~~~~~~~

At 27 C and 1.8 V with 10 mA of load, a 1 MHz tone is applied to VIN and the rejection at
1 MHz is measured at each of the 16 codes. The best code is programmed and then holds over supply
and temperature. The trim bench (``benches/trim.py``) runs exactly this search in AC on the
extracted core.

Start-up trim
~~~~~~~~~~~~~

rtl/trim_search.sv moves the same search on chip. After ``start`` it steps the 16 codes, waits a
settling count at each, sums the input and output ripple amplitudes from a synchronous detector
outside the IP, and keeps the code whose ratio of output to input ripple is lowest. The ratio,
not the output ripple alone, is compared, because the ripple on the shared rail can change from
one code to the next. If the input ripple of any code stays below the threshold, it keeps the
power-on code 8 and raises ``fallback``. doc/trim_logic.rst describes the logic, its parameters
and its flow.

The search is limited by the regulator's own output noise, about 73 nV/rtHz at 1 MHz (.noise,
an estimate, plots run of 93d1e22, extracted core; the logic's counts were sized for the 92 nV/rtHz of the earlier error amplifier, the
safe side). With the production parameters (64 windows of 128 us a code, about 135 ms for the
whole search at a 60 mV test ripple) the logic testbench keeps the chosen code within 0.5 dB of
the model's best. In the whole-circuit transient at reduced counts, with a 10 mV test ripple,
trim_search chose codes 8, 12 and 12 at tt, slow and fast, against the best codes 9, 12 and 12
of an AC sweep at the same corner, and left 70.8, 76.2 and 69.1 dB of rejection at 1 MHz, at most
0.52 dB below the sweep's best (whole_logic bench, extracted core, CI run of ad7914a).

FF_EN
-----

With FF_EN low, the feed-forward amplifier's sense gate is switched to its fixed level, so ffo
holds its DC value and carries no ripple. padripple then works as a plain PMOS regulator: the DC
output is unchanged within 5.9 mV at worst over codes 0, 8 and 15, 0 to 10 mA and the input range
(modes bench, extracted core), and rejection at 1 MHz falls to about 44 dB at 10 mA (trim bench at
tt, extracted core), against 71 dB with the path on (CI run of ad7914a).
FF_EN is for tests and for systems whose rail is quiet.

Typical curves
--------------

Every curve is simulated on the extracted core at 10 mA unless the caption says otherwise, with
the code trimmed at tt (9), and drawn by ``make plots`` (doc/plots/make_plots.py) at commit
93d1e22. The runs are the trim, loop and step benches of signoff/padripple.toml and the decks
of sweeps/datasheet.toml, each through ``signoff sim``.

.. figure:: plots/psrr_tt.png

   Rejection against frequency at tt, feed-forward path on and off (trim bench).

.. figure:: plots/psrr_slow.png

   The same at slow, code 7 (trim bench).

.. figure:: plots/psrr_fast.png

   The same at fast, code 11 (trim bench).

.. figure:: plots/psrr_codes.png

   Rejection at 1 MHz against code in the production search at 27 C and 1.8 V, for the tt, slow
   and fast processes (trim bench).

.. figure:: plots/psrr_load_tt.png

   Rejection at 1 MHz against load at tt, code 9 (load_psrr deck). The lowest is 71.3 dB at 10 mA.

.. figure:: plots/loop_tt.png

   Loop gain and phase at 0 and 10 mA, tt (loop bench).

.. figure:: plots/load_step_tt.png

   VOUT for a load step of 0.1 to 10 mA and back with 1 us edges, tt (step bench). The dip is
   2.2 mV.

.. figure:: plots/line_step_tt.png

   VOUT for VIN stepping from 1.62 to 1.98 V in 1 us and back, tt (line_step deck). The peak
   deviation is 0.45 mV.

.. figure:: plots/startup_tt.png

   Start-up as VIN ramps from 0 to 1.8 V in 20 us into 120 Ohm, tt (startup deck), with the VIN
   current below. VOUT settles within 1 % 79.3 us after VIN passes 1.62 V, with no overshoot,
   and the supply current peaks at 31.6 mA, of which the load takes up to 10 mA. The short
   spike near 75 us is the start clamp's tail being cut.

.. figure:: plots/noise_tt.png

   Output noise density with the feed-forward path on and off, tt (noise deck), and its
   contributors with the path on (the same deck, grouped in power, and checked to add
   up to the total within 1 %). This is an estimate from the small-signal .noise analysis, since
   ngspice has no periodic noise analysis and its devices are silent in a transient. The kit's
   poly resistors were checked to make the thermal noise of 4kTR (resistor_noise deck, within
   0.01 %). The density is 164, 73 and 73 nV/rtHz at 1 kHz, 100 kHz and 1 MHz, and 26.7 uV from
   10 Hz to 100 kHz, the same with the path off. Below 1 kHz the error amplifier's mirror and
   level shift dominate, and from 10 kHz to 1 MHz the output divider and the amplifier's pair and
   mirror share it. The curve includes the 10 kOhm that feeds VREF in the testbench (about
   26 nV/rtHz at the output). It was 52 uV before the error amplifier was reworked for noise
   (doc/failures.rst).

Layout
------

.. image:: plots/ffrc_core.png

The drawn core (feed-forward amplifier, summing amplifier and trim bank, with the two shutdown
switches) measures 201.4 x 145.3 um (29,272 um2). It is clean in Magic's and KLayout's DRC and matches its schematic in
netgen (``signoff run signoff/ffrc_core.toml``). The input pairs and the sense divider are
common-centroid, and R_f, R_ff and the bank share one resistor array.

Model
-----

padripple_model (model/padripple_model.sv) is the regulator's response in real numbers, for
records too long for the transistors. The model bench fits it at each corner from block runs of
the transistor regulator. The fit meets the transistors' rejection at 1 MHz, 10 mA and every
code (within 0.04 dB at the trimmed code), and the model is only judged at 100 kHz and 3 MHz. In
the model bench of the CI run of ad7914a it lands within 1.57, 1.30 and 2.82 dB of the transistors there at tt,
slow and fast, in Icarus and in Verilator alike. Its pass device's gm and gds follow the current
from 0.1 to 10 mA, so it also gives the load-step dip: 2.24 against 2.18 mV at tt, 2.20 against
2.10 mV at slow and 3.19 against 2.85 mV at fast (transistors with the extracted core). doc/model_records.rst holds its rejection
against frequency for all 16 codes and over temperature at the trimmed code
(``make model-records``, model).
