Design failures
===============

Each entry is a failure met while designing padripple, with its cause and the fix that went in.
Figures name the bench and corner that showed them and come from schematic simulations.

Feed-forward ripple on the error amplifier output
-------------------------------------------------

The first error amplifier and summing amplifier had their lvt input pairs in wells tied to VIN.
VIN ripple coupled through the gate-to-well capacitance onto ea_out and sum, at about -2.5 dB
at 1 MHz, which was larger than the error the feed-forward path had to cancel. The input pairs
now sit in their own wells tied to the tail node, so the well follows the common mode and carries
no supply ripple.

Feed-forward gain lost to the summing network
---------------------------------------------

With R_f + R_ff near 150 kOhm, the summing network loaded ffo (20 kOhm) and took about a third of
the feed-forward gain, so the trim bank could not reach the cancelling code. The network was
raised to about 350 kOhm (the bank unit doubled to two base units).

Feed-forward pair in strong inversion
-------------------------------------

The first feed-forward pair was sized for strong inversion and had too little gm for its 20 uA.
With the degeneration in series the gain from VIN to ffo fell short of (1 + gds/gm)/r. The pair
is now 100/1 in ten fingers, near weak inversion.

Summing amplifier lag at 1 MHz
------------------------------

With a 1:2 output mirror the summing amplifier's closed loop into the 3.8 pF pass gate lagged
by more than the 5 degrees budgeted at 1 MHz, and the residual limited the improvement. The output
mirror is now 1:4 and the sense divider has a MIM capacitor across its upper leg, so the
feed-forward path leads by about the summing amplifier's lag.

Lead capacitor too large
------------------------

A 20x20 lead capacitor over-corrected the phase and moved the best code at 1 MHz to code 2, near
the end of the bank. It is now 12x12 (about 0.3 pF).

Pass device without a model bin
-------------------------------

A single pfet_01v8 of W = 2400 um in 240 fingers has no model bin in the kit (the bins stop near
1010 um of total width), so ngspice stopped. The pass device is three instances of 800 um in 80
fingers.

Error amplifier out of range at the fast corner
-----------------------------------------------

At ff, 85 C, 1.98 V and no load, pg sits near 1.6 V and ea_out had to reach 0.80 V, within 85 mV
of the error amplifier's tail. The loop lost gain there and dc read 31.6 mV of output error
against 30. A resistor of about 2 R_f from the summing node to ground now raises the gain from
ea_out to pg by about 15 % and leaves the feed-forward gain alone. ea_out then peaks at 0.74 V
with 154 mV to the tail, and the error falls to 9.7 mV (dc, fast, schematic, ideal bias current
in place of the bias block at the time).

Transistor model checks in the bias block
-----------------------------------------

A pfet_01v8 of W = 0.42 um at L = 20 um at ss, -20 C and an nfet_01v8 of W = 5 um in five fingers
at L = 1 um failed the model's parameter checks (negative Pclm and Dsub). The bias devices are
single fingers sized away from the bin edges.

Nodeset taken as the transient's start
--------------------------------------

With uic, ngspice started the start-up transient from the .nodeset values, so the bias began in
its running state and the start bench proved nothing. The start bench adds a .ic of 0 on the two
core nets, which only the transient uses.

Bias ripple on the tail currents
--------------------------------

With the real bias in place of ideal current sinks, the feed-forward path improved rejection at
1 MHz by only 4.5 dB (trim, tt). The bias core's NMOS gate nb carried 3 % of the VIN ripple at
1 MHz, so every sink current, and with it every tail current, carried ripple. In the summing
amplifier the tail moved more than its gates and pulled ea_out along through the input pair's
capacitance, so ea_out carried 7 % of VIN at about 100 degrees, three times over at pg. The sink
gates now take nb through 1 MOhm and 3.3 pF (a 10/10 nfet_01v8 gate in four units), which cuts
the ea_out ripple to 1.5 % of VIN.

Feed-forward gain short of the null
-----------------------------------

Once ea_out was quiet, pg followed VIN with only 0.80 of the 1.03 needed at low frequency, beyond
the bank's +27 % reach. The degeneration went from two units to one, which raised the gain to
0.97, and the lead capacitor went from 12x12 to 11x11 to bring the phase at 1 MHz back to a few
degrees. The search now picks code 6 at tt, 4 at slow and 8 at fast.

Loaded loop break
-----------------

The loop benches first used voltage injection alone. The error amplifier's input capacitance
loads the break at high frequency, so the reading flattened at -10 dB above 10 MHz and showed a
false phase crossing at 0 mA. The loop benches now combine a voltage and a current injection at
the same break, and a unit test checks the arithmetic on a loop of known gain.
