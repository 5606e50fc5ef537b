Design failures
===============

Each entry is a failure met while designing padripple, with its cause and the fix that went in.
Every figure comes from a schematic simulation. The first five were seen in a flat-SPICE
prototype of the leaves, run with plain ngspice outside the project's benches before the bias
and error amplifier leaves existed, and that prototype is not kept. The others name the bench
(run with ``signoff sim signoff/padripple.toml BENCH``) or the plain ngspice deck that showed them.

Supply ripple through the input pair wells
------------------------------------------

In the prototype, the error amplifier's and summing amplifier's lvt input pairs had their wells
tied to VIN. VIN ripple coupled through the gate-to-well capacitance onto ea_out and sum at about
-2.5 dB at 1 MHz, which was larger than the error the feed-forward path had to cancel. The input
pairs now sit in their own wells tied to the tail node, which follows the common mode.

Feed-forward gain lost to the summing network
---------------------------------------------

In the prototype, a summing network of about 150 kOhm loaded ffo (20 kOhm) and took about a third
of the feed-forward gain, so the trim bank could not reach the cancelling code. The network was
raised to about 350 kOhm (the bank unit doubled to two base units).

Feed-forward pair in strong inversion
-------------------------------------

The prototype's first feed-forward pair was sized for strong inversion and had too little gm for
its current, so the gain from VIN to ffo fell short of (1 + gds/gm)/r. The pair is now 100/1 in
ten fingers, near weak inversion.

Summing amplifier lag at 1 MHz
------------------------------

In the prototype, a 1:2 output mirror left the summing amplifier's closed loop into the 3.8 pF
pass gate lagging by more than the 5 degrees budgeted at 1 MHz. The output mirror is now 1:4 and
the sense divider has a MIM capacitor across its upper leg, so the feed-forward path leads by
about the summing amplifier's lag.

Lead capacitor too large
------------------------

In the prototype, a 20x20 lead capacitor over-corrected the phase and moved the best code at
1 MHz to code 2, near the end of the bank. It was cut to 12x12, and later to 11x11 (see below).

Pass device without a model bin
-------------------------------

A single pfet_01v8 of W = 2400 um in 240 fingers has no model bin in the kit (the bins stop near
1010 um of total width), so ngspice stopped (pass_stage, plain ngspice). The pass device is three
instances of 800 um in 80 fingers.

Error amplifier out of range at the fast corner
-----------------------------------------------

At ff, 85 C, 1.98 V and no load, pg sits near 1.6 V and ea_out had to reach 0.80 V, within 85 mV
of the error amplifier's tail. The loop lost gain there and the dc bench read 31.6 mV of output
error at fast against 30 (ideal bias sinks in place of the bias block at the time). A resistor of
about 2 R_f from the summing node to ground now raises the gain from ea_out to pg by about 15 %
and leaves the feed-forward gain alone. With that, dc read 9.7 mV at fast with ea_out at most
0.74 V and 154 mV to the tail.

Error amplifier mirror offset
-----------------------------

With a 4/1 NMOS mirror load, the dc bench's 30 mismatch samples at tt spread with a sigma of
4.3 mV and a worst of 19.3 mV, twice the pair's own share. The mirror is now 8/4 (32 um2), and
the same run reads a sigma of 2.2 mV and a worst of 11.5 mV. The larger mirror lowered the error
amplifier's output pole, and with the level-shift resistor the loop's phase margin at 10 mA fell
from 81 to 60 degrees (loop, tt), which still clears 45.

Transistor model checks in the bias block
-----------------------------------------

A pfet_01v8 of W = 0.42 um at L = 20 um at ss, -20 C and an nfet_01v8 of W = 5 um in five fingers
at L = 1 um failed the model's parameter checks (negative Pclm and Dsub) in the bias block's own
plain ngspice runs. The bias devices are single fingers sized away from the bin edges.

Nodeset taken as the transient's start
--------------------------------------

With uic, ngspice started the start bench's transient from the .nodeset values, so the bias
began in its running state and the bench proved nothing. The start bench adds a .ic of 0 on the
two core nets, which only the transient uses.

Bias ripple on the tail currents
--------------------------------

With the real bias in place of ideal sinks, the feed-forward path improved rejection at 1 MHz by
only 4.5 dB (trim, tt). A plain ngspice AC deck with the regulation loop opened at vfb showed the
cause. The bias core's NMOS gate nb carried 3 % of the VIN ripple at 1 MHz, so every sink current,
and with it every tail current, carried ripple. In the summing amplifier the tail moved more than
its gates and pulled ea_out along through the input pair's capacitance, so ea_out carried 7 % of
VIN at about 100 degrees, which reached pg more than three times over. With ideal sinks in the
same deck ea_out carried 0.9 %. The sink gates now take nb through 1 MOhm and 3.3 pF (a 10/10
nfet_01v8 gate in four units), and the deck reads 1.5 %.

Feed-forward gain short of the null
-----------------------------------

Once ea_out was quiet, the same deck showed pg following VIN with only 0.80 of the 1.03 needed
at 10 kHz, beyond the bank's +27 % reach. The degeneration went from two units to one, which
raised it to 0.97. The lead capacitor went from 12x12 to 11x11, between the 12x12 that led by
3 degrees at 1 MHz and the 9x9 that lagged by 6. The trim bench now picks code 6 at tt, 4 at slow
and 8 at fast, with 20.0 dB of improvement at tt.

Loaded loop break
-----------------

The loop benches first used voltage injection alone. The error amplifier's input capacitance
loads the break at high frequency, so the loop bench's reading flattened at -10 dB above 10 MHz
and showed a false phase crossing at 0 mA (loop, tt). The loop benches now combine a voltage and
a current injection at the same break, and a unit test checks the arithmetic on a loop of known
gain.

Start bench ratio with its probe missing
----------------------------------------

A unit test on a stand-in bias showed that the start bench printed bias_ratio = 1 when the probe
of the start-up device was missing, because the failed comparison left the ratio in place. Every
test now sits inside the start-up check, so a missing probe leaves the ratio at 0.

Error amplifier against its tail with the path off
--------------------------------------------------

With FF_EN low, ffo sits near its 1.8 V level and no longer falls with VIN, so at ff, 85 C,
1.98 V and no load ea_out had to reach 0.82 V at code 0, 88 mV from the error amplifier's tail.
The pair left saturation and the output error read 32.3 mV (a dc deck at fast, codes 0, 8 and 15,
schematic). The code also moved the DC output by 8.5 mV with the path on, since ea_out followed
r. R_g went from five units to two (about 0.8 R_f), so a given pg needs 30 % less ea_out. With
ffo (1 + R_f/R_g) close to pg at no load, ea_out hardly depends on r any more. The same deck then
read at most 6.3 mV of error at fast and 11 mV at slow, and a code spread of 1.2 mV.

Summing pair in triode at the fast corner
-----------------------------------------

The lower ea_out took the summing amplifier's input common mode with it. Its lvt pair needs only
0.28 V of gate-source voltage at ff, 85 C, while its drains sit at the NMOS mirror's diode voltage
(0.68 V), so the pair kept 53 mV of Vsd at 10 mA. Its gm fell, the summing loop's crossover at
10 mA dropped from 4.9 to 2.7 MHz (sa_loop, fast) and the regulation loop's margin fell to
39.6 degrees (loop, fast). The four mirrors are now nfet_01v8_lvt, which lowers the drains by
about 0.1 V. The pair has 114 mV of Vsd there and the summing loop crosses at 4.7 MHz.

Error amplifier output pole
---------------------------

With more room below its tail, the error amplifier's output resistance rose and its output pole
moved down toward the loop crossover. The regulation loop read 43.5 degrees at fast and 10 mA
(loop, fast, with R_g of two units). The tail went from 6 to 12 uA, which halves the output
resistance and keeps the DC gain. The loop now reads 61 to 70 degrees at 10 mA over the corners,
and the quiescent current 179 uA at tt.

Lead capacitor after the range changes
--------------------------------------

After the three changes above, the 11x11 lead capacitor across the sense divider's upper leg led
the cancellation again, and the feed-forward improvement at tt fell to 14.9 dB (trim, tt). A
scan of the lead capacitor at R_f of 104 units gave 18.0 dB at 10x10, 22.8 dB at 9x9 and
35.1 dB at 8x8, with the best code moving up as the lead shrinks. With 8x8 and R_f back at
112 units the trim bench picks code 8 at tt and slow and 9 at fast, and the path improves
rejection at 1 MHz by 25.1 dB at tt. The summing capacitor C_f stays at 6x6. A larger C_f also
aligns the phase, but it puts a pole near 9 MHz into the regulation loop.

Latched DC solution with an ideal load
--------------------------------------

One of 30 mismatch samples of the dc bench at fast read 438 V of output error. Between VIN of
1.74 and 1.78 V at 10 mA the sweep jumped to a second solution with the pass device off and VOUT
at -436 V, held there by the ideal 10 mA sink. That state needs a load that can pull VOUT below
ground, which no real load does. The dc bench now clamps VOUT with a kit diode to VSS, and all
30 samples at fast read at most 11.9 mV.

Distributed capacitance of the sense divider
--------------------------------------------

The first extraction of the drawn core moved the best code at tt from 8 to 13 and capped the
rejection at 1 MHz near 60 dB, with a flat optimum that showed a phase error (trim, tt, extracted
core). A plain ngspice AC deck with code 8 showed ffo/VIN at 1 MHz at 0.458 and 159 degrees,
against 0.513 and 173 degrees on the schematic. The divider's 300 units of 1.41 um poly carried
446 fF to the substrate along its 600 kOhm, which the schematic's resistor model leaves out.
Scaling those capacitors down 15 times in the extracted netlist recovered half of the lag. The
divider is now 8 + 4 units of 0.35 um poly at L = 50 um, which carry a sixteenth of the
capacitance for the same resistance.

Lead capacitor on the extracted core
------------------------------------

With the narrow divider, the lead capacitor was scanned on the extracted core (trim, tt, C_f
6x6, R_f 112 units). Rejection at 1 MHz read 60.8 dB at 8x8, 70.0 dB at 6x6, 87.7 dB at 5x5 and
74.5 dB at 4x4, with the best code at 10 from 6x6 down. The lead capacitor is 5x5. R_ff0 went
from 25 to 23 bank units to bring the best code back to 8 at tt, with 7 at slow and 10 at fast.
The bank's largest step grew from 3.8 to 4.1 % at tt and 4.6 % at slow. A C_f of 7x7 or more
would also move the phase, but it takes the summing amplifier's closed-loop bandwidth below
10 MHz at slow (9.5 MHz at 7x7, ffrc_core's own bench).

Model composed through an opened loop
-------------------------------------

The first fit of padripple_model split two AC runs of the regulator with the loop opened at vfb
(a VIN run and a run driving vfb_ea through the break, as the loop bench does) and closed the
model's loop through a plain divider, vfb = VOUT/2. Composed in Python at 1 MHz, the fitted terms
gave 51.2 to 59.2 dB over the 16 codes against 56.2 to 79.1 dB from the transistors' search
(extracted core, tt), so 23 dB short at code 8. The error amplifier's input capacitance loads the
divider's 60 kOhm, so once the loop is opened the divider node no longer sits at VOUT/2. It
follows vfb_ea by about -0.26 + 0.12j at 1 MHz and carries VIN through the input pair. The split
of the opened loop is also ill-conditioned below about 100 kHz, where the loop gain leaves both
runs with almost no signal at vfb_ea. The model bench now splits a VIN run and a load-current run
of the closed regulator, so every node is taken per VIN with VOUT held and per VOUT with VIN held.
VIN's own coupling onto ea_out and pg is the part with VOUT held, and it includes the path
through the error amplifier's input. Composed the same way, the terms give 79.03 dB at code 8
against 79.06 dB, and every other code within 0.02 dB.

Pass device transconductance from the operating point
-----------------------------------------------------

The device tables of the operating point give the pass device 98.2 mS and 2.95 mS at 10 mA (tt),
but the gm that the regulator sees at its terminals, solved from the VIN and load runs, is
95.9 mS, because the drawn source and drain resistance of the 2.4 mm device sits in series. The
model takes gm and gds from the AC solve (real to within 1e-4 up to 10 MHz), and the operating
point only for the gate capacitance and the divider current.

Parameter reader in two simulators
----------------------------------

The model's parameter reader first used one $sscanf with a trailing %s to catch extra words.
Verilator returns -1 where Icarus returns the count of fields read, so Verilator stopped on every
valid line. Icarus, for its part, refuses output arguments on functions. Lines are now split into
words by a task, the value is checked for number characters and then read with %f alone.

Load-step dip of the linear model
---------------------------------

The model was linearised at 10 mA, and the load step starts from 0.1 mA, where the pass device's
gm is far lower. It read a dip of 0.71 mV at tt against 2.23 mV from the transistors (model
bench, tt, extracted core). Most of the dip is the settled output moving with load, through the
gate swing between the two loads, which a gm fixed at 10 mA makes far too small. The pass
device's current is now a state of the model, and gm and gds are tabled against it at 0.1, 0.3,
1, 3 and 10 mA from the model bench's own runs. The dip now reads 2.46 against 2.33 mV at tt,
2.35 against 2.20 at slow and 2.76 against 2.78 at fast (model bench, schematic).

Error amplifier with one pole in the model
------------------------------------------

Fitted to meet 1 MHz exactly, the model read 9.0 dB high at 100 kHz and 7.6 dB high at 3 MHz at
tt (model bench, schematic, code 5). VIN reaches ea_out through the error amplifier's tail
current (its tail gate carries 99 % of VIN) and the mirror's pole, and ea_out forms a complex
pole pair with the summing amplifier's input near 3 MHz. An output pole plus a mirror pole still
missed by 4.1 dB at fast. The divider and VIN paths now share four poles, fitted together over
10 kHz to 10 MHz, and the model lands within 0.61 dB at both frequencies at every corner. Note
that ngspice's ``ac lin 2 100k 3meg`` returns only the first point, so the bench uses three.

Diode clamp warning in the command benches
------------------------------------------

The kit's diode sets IKR to 0, and ngspice warns "IKR too small" on stderr for the output clamp,
which failed every trim run, since the command benches fail on any stderr line (trim bench at
fast, 85 C, 1.98 V). That one warning is now accepted, from the clamp only.

Operating-point check ahead of the dc sweep
-------------------------------------------

With the regulation check placed first in the dc deck, the running figures were made in the
operating point's plot and the DC sweeps could not see them. The stand-in test caught it ("RHS
error * 1e3 invalid"). The figures now start ahead of the first analysis.

Divider switch with no VSS landing
----------------------------------

The first layout of the divider's shutdown switch, placed right above the divider's foot,
stopped ``make layout`` with "no clear landing for VSS". The summing amplifier's nmos mirror
drops its wires every 1.58 um there, and the script keeps each rise 0.8 um clear of them. The
switch now sits in the gap between the long array and the divider, and the divider's foot reaches
it over about 8 um of metal2 on a quiet node.

Start-up search misled by settling drift
----------------------------------------

In the first whole-circuit run with trim_search acting, the logic picked code 9 at fast where
the AC sweep at the corner has code 10, and the rejection after the search was 77.3 dB against
81.5 dB (whole_logic bench, extracted core, first CI run). VOUT still drifted by about 1 uV a
microsecond two microseconds after each code change, against an output ripple of 0.7 uV at code
10. One high-pass stage ahead of the testbench's synchronous detector turns a linear drift into
an offset, and an offset over one window of sin reads as ripple. The detector now has two
high-pass stages on each channel, the same on VIN and VOUT, so a linear drift reads as nothing.
The logic then picked the AC sweep's code at every corner (8, 13 and 10).

Verilator build folder given relative
-------------------------------------

The first ``make model-records`` stopped in the Verilator build ("Can't write file"), because the
build folder was passed relative to the project while Verilator ran inside the run folder. The
model bench passes it as an absolute path now.

Strobe counted twice in Verilator
---------------------------------

In the first logic testbench, Verilator took a sample_valid strobe driven just after a rising
clock edge on that same edge, so trim_search summed one window twice and the two simulators
disagreed (logic bench). The testbench now drives every input on the falling edge, and both
simulators give the same output.

Soft start below the error amplifier's input range
--------------------------------------------------

The first soft start put the ramp on a third input beside the error amplifier's VREF input, as
planned, and drew 152 to 170 mA of inrush at tt (plain ngspice deck of the whole regulator, VIN
ramped in 20 us, 120 Ohm load, schematic). With VOUT at 0 the feedback input sits at 0 V, the
pair's tail at one lvt Vsg, about 0.45 V, and the mirror diode at 0.69 V, so the vfb device is in
triode with 4 to 15 mV across it. In that state the amplifier's offset falls with vfb almost as
fast as vfb rises (a DC sweep of the amplifier alone read 0.19 V of offset at vfb = 0 and -0.1 V
at 0.3 V), so VOUT ran at 10 to 20 times the ramp's rate until vfb passed about 0.3 V. A size
of the ramp input only moved where the jump started. A level shift now sits between the mirror
gate and d1: an lvt nfet diode, fed with 2 uA that a matched sink takes out again, puts d1 an
nfet Vgs less an lvt Vgs above VSS, 0.15 to 0.2 V at every corner, and the pair keeps 0.1 to
0.5 V of drain headroom with its gates at 0 V. A longer mirror (16/8) was tried for its smaller
offset and cost 13 degrees of loop margin at tt (loop bench, schematic), so the mirror stays 8/4.

Error amplifier output ceiling at release
-----------------------------------------

With the level shift in, tt and slow started cleanly but fast still drew 68 mA just after run
rose (same deck, fast). With vfb near 0 the amplifier's output cannot rise above its tail, 0.32 V
at fast, while pg near VIN needs ea_out near 0.65 V, so the pass device conducted as soon as pg
was released. A start clamp now watches vfb against the ramp with a std-Vt pair, which works
with its gates at 0 V, and sinks up to 5 uA from the summing node when vfb runs ahead, which
lifts pg through R_f. Its tail is cut once the ramp is past about 0.6 V, where the amplifier can
hold the pass device by itself.

Ramp clamp too close to VREF at the fast corner
-----------------------------------------------

With a 1/1 lvt clamp the ramp stopped 0.22 V above VREF at fast, where the ramp input still took
about 1 % of its side's current, and VOUT settled 27 mV low (same deck, fast). The clamp is now a
0.42/4 lvt device, which holds the ramp 0.49 V above VREF at fast and 0.82 V at slow, still
0.2 V below VIN for the ramp's current source.

Start clamp cut in one step
---------------------------

Cutting the start clamp's tail and pulling it to VSS at once drew 85 to 131 mA spikes in the
middle of the ramp (same deck, all corners). The tail carries the pair's wells, and their
capacitance to the gates moved 10 mV onto vfb and sum. The pair is now in weak inversion with
small gates and its ramp device a quarter of the other, so it is off by a factor of about 70
where the amplifier holds vfb, done rises over about 1 us, and the tail is only cut, not pulled
down. The last step at done adds about 5 mA for under a microsecond at fast.

Model bin of a long narrow pmos
-------------------------------

A 0.42/20 pfet as the done pull-up stopped the slow-corner transient with "Pclm is not positive"
in the kit's bin for that size. It is now 0.42/6, in a bin already used in the bias block, with a
larger gate capacitor for the same edge.

Discharge too slow when slow
----------------------------

The first discharge resistor, 5.73/15, took VOUT below 0.1 V in 3.98 ms at slow (shutdown bench,
schematic), close to the 5 ms row. It is now 5.73/10, 3.3 ms at slow.

End-of-ramp detector against a narrow mirror
--------------------------------------------

The first done detector compared the clamp's 125 nA with a 0.5/4 copy of the soft start's mirror,
meant to give 60 nA. The narrow copy gave 140 nA, so done never rose and the start clamp's tail
stayed on (plain ngspice operating point, tt). The detector now compares a 0.42/4 nfet on the
ramp itself with that 140 nA, which also gives done at 0.5 to 0.7 V of ramp rather than at the
clamp, some 60 us earlier when slow.

Time point written twice by ngspice
-----------------------------------

The whole_logic bench failed at slow in one CI run and at tt in the next with "scale is not
strictly increasing": ngspice wrote one time point twice where trim_search's events fell on a
step, first at wrdata's eight digits and then, with twelve digits, still twice. The bench now
reads its waveform keeping the last row of a repeated time point, and still refuses a time that
goes back. Read that way, the failing tt waveform gives code 7, 63.6 dB and a loss of 0.35 dB.

Cold operating points under the kit's ngspice mode
--------------------------------------------------

signoff writes the kit's ngspice mode (``set ngbehavior=hsa``) into .spiceinit, and in that mode
ngspice solves every point of a dc sweep as a cold operating point, from the junctions' initial
values, as it solves every ``op``. Newton's method does not reach this regulator's operating
point from there, so every point went through gmin stepping (about 1500 iterations, often
falling through to true gmin stepping). In CPU time at tt, slow and fast, the dc bench took 67,
90 and 42 s, modes 353, 469 and 226 s, dropout (300 points) 524, 607 and 282 s, and trim (34
operating points behind its AC sweeps) 138, 199 and 99 s (``signoff sim``, extracted core).

Plain ngspice decks of the dc bench's operating point at tt showed where the cold start fails.
With every node's solved voltage as a nodeset, Newton's method converged in 7 iterations.
Leaving out the soft start's inner nodes brought gmin stepping back; leaving out the error
amplifier's, the extracted core's, the pass stage's or the bias block's did not (7 to 23
iterations). The block that Newton's method cannot find from the initial values is the soft
start's reference loop, which holds x at VREF across its poly string. Smaller sets were not
dependable: nb, pb and x alone converged in 45 iterations, but the same set with VIN and VREF
added, or with the 15 nodes between the blocks added, went back to gmin stepping, and every
node's voltage at no load did not start the operating points at 10 mA. So no fixed nodeset went
in.

The dc, modes and dropout benches now sweep in transients, each from one operating point. VIN
ramps over 1.62 to 1.98 V in 50 ms at each load and is read from 2 ms before each ramp to 2 ms
after it; at no load the output lags the line by about 0.16 ms, which moved ea_out by 0.6 mV in
a 1 ms ramp and by 20 uV in a 50 ms one without the holds. The trim pins count through the 16
codes, 800 us a code (at 400 us, the first code after the load fell to none read 20 uV low at
fast). For the dropout VIN falls from 1.8 to 1.2 V in 600 ms at 10 mA. ngspice's step count, and
so the run time, does not depend on a ramp's length, and each deck checks that its ramps covered
the line, load and code it set. The trim search and the trim bench solve one operating point
cold in a run of its own and give every node's voltage there as a nodeset to the decks whose
operating points share its supply, temperature and load, with reltol 1e-4 and vntol 10 nV. At
the default tolerances Newton's method, started that close, stopped 0.3 mV from the solution on
the trim bank's nodes and moved a bank gain by 0.08 % at fast.

Every figure of the four benches agrees with the old one to the printed digits at tt, slow and
fast, except rf_current_ua at fast (5.0037 against 5.0036 uA) and the dropout, which reads 6, 16
and 4 uV lower (61.823, 78.694 and 55.034 mV). A dc sweep on a 0.1 mV grid at slow gives
78.693 mV, so the old 2 mV grid read 17 uV high. The CPU times are now 7, 9 and 7 s for dc, 34,
37 and 28 s for modes, 6, 9 and 7 s for dropout and 58, 63 and 63 s for trim, and the dc
bench's 30 mismatch samples at tt all solve, in 160 s of CPU for the 31 runs. Still cold: each
transient's own operating point, the warm start's, and at fast the trim bench's two operating
points with FF_EN low, which lie too far from the warm start.

Cancellation depth lost to VIN ripple on VREF
---------------------------------------------

With EN and the soft start in, the trimmed rejection at 1 MHz and 10 mA fell from 79.1 to 64.0 dB
at tt (trim bench, extracted core), the same in every mismatch sample. It was traced with
``sweeps/trace_cancellation.py``, which rebuilds the trim bench's deck with one part taken out at a
time and reads the cancelling path at 1 MHz. The miss is the angle by which the feed-forward part
of VOUT/VIN misses exact antiphase with the rest. A magnitude-only trim reaches about the FF_EN-low
rejection plus ``20 log10(1/|sin miss|)``. Run at tt, 10 mA, on the trim bench's cells of 568864e
(extracted core, plain ngspice through the script, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 30 7 10 10 12 12 19

   * - Part taken out
     - Code
     - pg/VIN
     - Miss (deg)
     - FF_EN low (dB)
     - Best of 16 (dB)
     - True null (equivalent code)
   * - none
     - 7
     - 1.059 at -1.5 deg
     - -4.76
     - 42.6
     - 64.0
     - 64.3 dB at 7.8
   * - ramp input M3
     - 7
     - 1.048 at -1.5 deg
     - -3.83
     - 43.1
     - 65.9
     - 66.8 dB at 8.1
   * - shift sources MI, MJ made ideal 2 uA
     - 5
     - 1.066 at -0.6 deg
     - -4.76
     - 43.2
     - 64.6
     - 64.8 dB at 4.3
   * - whole level shift (plain mirror)
     - 7
     - 1.061 at -0.6 deg
     - -4.04
     - 42.9
     - 65.7
     - 65.8 dB at 6.5
   * - start clamp's sinks on sum
     - 7
     - 1.060 at -1.5 deg
     - -4.81
     - 42.5
     - 63.9
     - 64.2 dB at 7.7
   * - core's shutdown switches (shorted)
     - 7
     - 1.057 at -1.5 deg
     - -4.48
     - 42.6
     - 64.4
     - 64.8 dB at 7.8
   * - pg pull-up and discharge switch
     - 7
     - 1.059 at -1.5 deg
     - -4.76
     - 42.6
     - 64.0
     - 64.3 dB at 7.8
   * - all of the above
     - 7
     - 1.047 at -0.5 deg
     - -2.65
     - 43.4
     - 70.1
     - 70.1 dB at 6.9
   * - soft-start amplifier's M2 and ramp clamp gates on an ideal 0.6 V
     - 9
     - 1.032 at +0.3 deg
     - +0.20
     - 42.5
     - 80.5
     - 93.7 dB at 8.6

No listed part moves the cancelling path by more than 1 degree, and the optimum never leaves the
bank. The loss is VIN ripple on VREF (VREF/VIN -66.3 dB at 1 MHz, -72.4 dB without it). The soft
start's amplifier forces VREF across its poly string with an lvt pair whose VREF-side device, 10/1,
has its drain on g, the gate of the ramp's current mirror, which follows VIN. Its overlap
capacitance injects VIN ripple into VREF's source impedance (10 kOhm and 2 pF in the testbench), and
the error amplifier passes that to VOUT at another phase. Its own gate alone on an ideal 0.6 V gave
80.0 dB at code 9; the ramp clamp's gate alone changed nothing. The soft-start pair is now 3/0.3,
the same W/L with a third of the overlap. In the same trace the earlier figure for ideal shift
sources (FF_EN low 48.8 dB, optimum at code 0) did not come back: with them ideal the FF_EN-low
rejection read 43.2 dB and the operating point was unchanged.

With the reworked error amplifier, the trimmed rejection at 27 C and 1.8 V sat at codes 0 to 3
(trim bench through ``signoff sim``, extracted core, outside CI), because the matched level shift
no longer adds its own share of VIN ripple current to the mirror (next entry). R_ff0 went from 23
to 29 bank units, which puts the optimum at codes 7 to 11 (CI run of ad7914a, extracted core). The
layout script's rise placer found no landing for pg or n2 with 26.5 to 28.5 units (53 to 57 base
units). 26 bank units built but left slow at 59.3 dB (trim bench, extracted core, outside CI), so
29 bank units it is, and the feedback array has grown from four rows to five. The lead
capacitor CT was left at 5 x 5: 6 x 6 to 8 x 8 deepened tt and fast (up to 83.8 dB at tt with 8 x 8)
and lost up to 1.6 dB at slow, which is the corner that binds (trim bench, tt and slow, extracted
core, one run each outside CI). At slow the code is chosen at 27 C and 1.8 V and held at -20 C and
1.62 V. In the trace of 568864e the optimum at -20 C and 1.62 V sat four codes above the one chosen
(code 11 against 7), so there the trim's magnitude error rather than the phase sets the depth.

The same trace on the reworked regulator (the trim bench's cells of cc0c46f, whose netlists equal
those of ad7914a, extracted core, outside CI) reads 71.3 dB at code 9 with a miss of -2.3 degrees
and VREF/VIN at -68.3 dB. Taking out the ramp input would give 78.7 dB, moving the soft start's
gates off VREF 75.9 dB, and taking out the matched level shift 67.4 dB, so the shift now adds to
the depth. The other parts move it by under 1.2 dB.

Error amplifier mirror drains and VIN current
---------------------------------------------

The level shift added for the soft start fed the mirror's gate node 2 uA from a PMOS on VIN and took
it out of d1 again through an NMOS mirror fed from a second PMOS on VIN. Only the diode side saw
that current, so its VIN dependence, and the mismatch of the two paths, went into the output as a
differential current. It also left the mirror's devices at different drains (d1 at 0.15 to 0.2 V,
ea_out at 0.3 to 0.75 V), and the output error with no trim grew from 7.4 to 12.3 mV at tt and to
22.7 mV in the worst of 30 mismatch samples at fast (dc bench, extracted core, CI of af9e3c2).

The shift is now matched. MI1 feeds 2 uA into gn, which MD1 drops by one lvt Vgs onto d1, and MI2
feeds 2 uA into ea_out, which MD2, four of MD1 at four times its current, drops onto x2, the drain
of the output-side mirror device. Both mirror devices carry 8 uA and sit at the same drain voltage,
and both sides of the pair see the same VIN-referred current, which the mirror takes out. The sink
mirror is gone. The dc bench now reads 2.9, 3.0 and 4.6 mV of error at tt, slow and fast (CI run of
ad7914a, extracted core), against 12.2, 10.4 and 15.9 mV before (the same bench on 568864e).

A first cut with MD2 at 4 x 8/1 lost 16 degrees of loop margin at 10 mA (47 against 63.5 at tt,
loop bench through ``signoff sim``, extracted core, outside CI), because the wide cascodes and
MI2's drains loaded ea_out. MD1 and MD2 at 2/0.5 gave that back.

Output noise of the error amplifier
-----------------------------------

The output noise from 10 Hz to 100 kHz read 52.0 uVrms at tt (noise bench, .noise, 10 mA, code 8,
extracted core, the netlists of 568864e, with each source integrated on its own, outside CI). The poly resistors make their 4kTR in this ngspice (resistor_noise deck, ratio
1.000). The three largest contributors were the error amplifier's 8/4 mirror, MN2 at 28.9 and MN1
at 25.4 uVrms, and the level shift's NMOS sink mirror, 15.0 uVrms. The output divider gave
20.0 uVrms and VREF's 10 kOhm source in the testbench 8.1 uVrms, which left about 20 uVrms for the
error amplifier.

The mirror's flicker noise referred to the input falls with its length, so the mirror is now 16/8.
The pair is 160/2 (twice the area), the tail 16 uA for more gm, the shift sources eight 2/8 units a
side for low gm, and the divider's legs 30 units (10 uA, 14.1 uVrms). Recorded attempts (noise
bench at tt, with the loop bench's margin at 10 mA, both through ``signoff sim`` on the extracted
core outside CI, and the last row from the CI run of ad7914a):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Error amplifier and divider
     - Noise (uVrms)
     - Margin at tt (deg)
   * - matched shift at the old sizes, 5 uA divider
     - 50.7
     - 47.1
   * - mirror 16/8, shift sources 8 x 2/8, 5 uA divider
     - 34.6
     - 54.0
   * - mirror 24/12, same
     - 32.9
     - 50.3
   * - mirror 16/8, tail 16 uA, 10 uA divider
     - 29.9
     - 56.8
   * - same with the pair at 160/2
     - 27.6
     - 57.1
   * - as built (divider capacitor doubled, R_ff0 re-centred)
     - 26.7
     - 63.4

The three largest contributors are now MN1 at 11.9 and MN2 at 11.4 uVrms and each divider leg at
10.0 uVrms (the same kind of run on the netlists of ad7914a, outside CI). The larger mirror's gate node is slower, which the loop pays for at 1 to 2 MHz; the
divider's capacitor C1 went to 16 x 32 so that its zero still cancels the vfb pole with the legs at
half their value and the pair at twice its area.

Mirror gate slow to charge at power-up
--------------------------------------

With the 16/8 mirror a 1 us supply ramp drew 100 mA at slow (inrush bench through ``signoff sim``,
extracted core, outside CI). Before the bias was ready gn sat at VSS and d1 and ea_out rose to the tail. When run
rose, MI1's 2 uA needed about half a microsecond to charge the mirror's gates, and ea_out fell,
pulling pg down with it. A 1/0.5 lvt diode MS from d1 to gn now lets M1's current into the gate
until the mirror holds d1 down. It is reverse-biased by MD1's Vgs in operation. The same case reads
20.2 mA (CI run of ad7914a, extracted core).

Ramp input too weak beside the larger pair
------------------------------------------

The ramp input M3 was 40/0.5, twice the W/L of the old 80/2 pair. Against the 160/2 pair it had the
same W/L, and EN rising at fast drew 51 mA at no load (enable bench through ``signoff sim``,
extracted core, outside CI). M3 is now 56/0.35, twice the pair's W/L again, and the same case reads
37.4 mA (CI run of ad7914a). A 80/0.5 device gave 40.3 mA there (outside CI).

CI time behind the longest transient
------------------------------------

With the sweeps in transients, the first full CI run of the reworked regulator (cc0c46f, 8 cores)
still took 1534 s. signoff queues a configuration's runs in the order of its rows, so the three
whole_logic transients, whose rows come after every locked row, started 530 s into the spec
check and ran for 593 s, and the faults check then waited 272 s for its longest fault, the model
bench under ff_load_half_length. Three changes went in. The model bench starts its block and
reference runs warm, as the trim bench does, which took its block runs from 3.5 to 1 minute at tt
with every printed figure the same. whole_logic runs at reltol 1e-4 instead of 1e-5, which read the
same code, 70.753 against 70.7532 dB and a loss of 0.5207 against 0.5207 dB at tt (extracted core,
run alone outside CI in 7.7 minutes, against the CI run of cc0c46f). A maximum step of 4 ns instead of 2 ns gave the same figures but saved only 6 %, so
it was left at 2 ns. And `make signoff` starts the three configurations side by side.

Fault patches against the re-centred core
-----------------------------------------

The first CI run of the reworked regulator (cc0c46f) failed its faults check: the patch of
divider_switch_missing removed the switch's block from the layout script and sent the divider's
foot to VSS through a new rise, and with R_ff0 at 29 bank units that rise found no landing ("no
clear landing for VSS"), so the fault's build failed, which is no catch. The patch now leaves the
foot's wire where it was and runs it straight to the switch's old VSS landing. The copy builds and
reads 4.4 uA of standby current at tt and 5.8 uA at fast (faults check of the CI run of bd5f255,
extracted core), so the standby row still catches it. The sa_no_cf patch needed its context lines moved to the new R_ff0 lines.

whole_logic queued behind the project's other rows
--------------------------------------------------

The CI run of 1ca126e took 1239 s on 8 cores, above the 20 minutes it must keep. Its spec check
took 975 s, and the three whole_logic transients set that: they ran 504 s each, but started
464 s into the check, because their rows stood after eleven of the project's own rows and
signoff starts runs in row order. The bench list's order, which a comment said put the longest
runs first, does not set it. whole_logic's rows now lead the project's rows, so its runs queue
right behind the included rows' runs. No row or limit changed.
