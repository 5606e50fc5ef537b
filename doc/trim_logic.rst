Start-up trim logic
===================

trim_search (rtl/trim_search.sv) picks the summing-gain trim code on chip. The production test
applies a 1 MHz ripple to VIN once VOUT has settled and then raises ``start``. A synchronous
detector in the SoC, outside the IP, measures the ripple amplitude on VIN and on VOUT over a
window and hands both words over with a one-clock ``sample_valid`` strobe. trim_search puts
every code from 0 to 15 on ``trim`` in turn, waits for the regulator and the detector to settle,
sums a fixed number of word pairs and keeps the code with the lowest ratio of output to input
ripple. At the end it holds that code and raises ``done``.

The ratio is compared rather than the output ripple alone because VIN is shared with a buck
converter, a charger and a digital core, so the ripple at VIN can change from one code to the
next. A code that sees a larger input ripple would otherwise look worse than it is.

Operation
---------

After reset ``trim`` holds the power-on code 8. When ``start`` is seen high, the search runs
through these steps for each code:

1. ``trim`` takes the code under test. It is a register, so the bank switches see one clean
   step per code, and the regulator runs at every code once, in order.
2. ``SETTLE_SAMPLES`` strobes are skipped. The first window after a code change still holds the
   old code, and the second one covers the regulator's own settling.
3. ``SAMPLES`` pairs are summed into an input sum and an output sum.
4. The new sums are compared with the best so far by cross-multiplication,
   ``output_sum * best_input_sum < best_output_sum * input_sum``. We do this bit-serially, one
   bit of the input sums per clock, in a signed accumulator of twice the sum width plus one.
   This takes 18 clocks per code, against milliseconds of samples, and the block synthesises
   to about 900 cells, where two parallel 18-bit multipliers alone took about 3,000.
5. If the code's input sum is below ``INPUT_THRESHOLD * SAMPLES``, the search stops at once:
   ``trim`` returns to 8 and ``fallback`` and ``done`` rise together.
6. Otherwise the code is kept if it is code 0 or its ratio is strictly lower. Equal ratios keep
   the earlier code.

After code 15, ``trim`` takes the best code and ``done`` rises. The block then ignores ``start``
and the strobes until the next reset, so a part is trimmed once per power-up.

Words that arrive while the block is comparing are ignored. They would have been skipped
anyway, since the code changes right after the comparison.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Notes
   * - clk
     - input
     - 1
     - SoC clock, 32 MHz in the flow
   * - rst_n
     - input
     - 1
     - asynchronous, active low. Its release must be synchronous to clk (the SoC's reset
       synchroniser)
   * - start
     - input
     - 1
     - high once VOUT has settled and the test ripple is applied; synchronous to clk
   * - vin_ripple
     - input
     - 12
     - VIN ripple amplitude word, valid with sample_valid
   * - vout_ripple
     - input
     - 12
     - VOUT ripple amplitude word, valid with sample_valid
   * - sample_valid
     - input
     - 1
     - one clock per sample pair, at the end of each detector window
   * - trim
     - output
     - 4
     - to TRIM[3:0]. 8 after reset, the code under test during the search, then the result
   * - done
     - output
     - 1
     - the search has ended and trim holds its result
   * - fallback
     - output
     - 1
     - some code saw too little input ripple, so trim holds 8

Reset sets ``trim`` to 8, clears ``done`` and ``fallback`` and returns the search to idle.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Parameter
     - Default
     - Sizing
   * - SETTLE_SAMPLES
     - 2
     - The first window after a code change is mixed. The second starts about one window
       (128 us) after the change, long after the loop (crossover near 1 MHz) has settled.
   * - SAMPLES
     - 64
     - 64 windows of 128 us, 8.2 ms a code, keep the chosen code within 0.5 dB of the best in
       all but about 0.2 % of searches at a 60 mV test ripple (see below).
   * - INPUT_THRESHOLD
     - 1600
     - Mean input word below which the search falls back, 40 mV at 25 uV a count. At 40 mV the
       search misses the best code in 9 % of searches, and then lands on a neighbour.

The sums are 12 + log2(SAMPLES) bits wide (18 at the defaults), the products twice that, and
the comparison accumulator one bit more. The search takes 16 x 66 windows, about 135 ms.

Sizing against the regulator's noise
------------------------------------

The search is limited by the regulator's own output noise. The noise bench of the datasheet
(``signoff sim sweeps/datasheet.toml noise --corner tt``, .noise on the extracted core at 10 mA
and code 8) gives 92 nV/rtHz at 1 MHz. That is an estimate, since ngspice has no periodic noise
analysis, and the plan had assumed 115 nV/rtHz. A synchronous detector integrating for T seconds
reads each quadrature of the output with an error of e_n / sqrt(T), so 29 uV over 10 us. The model at tt (model/params_tt.txt) puts the best code, 8,
at 79.2 dB of rejection, and codes 7 and 9 at 72.2 and 72.5 dB. At a 60 mV test ripple that is
6.6 uV at code 8 against 14.6 uV at code 7, so the search must resolve a few microvolts.

The detector words are amplitudes (the magnitude of the in-phase and quadrature sums), and the
sizing assumes:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Detector setting
     - Value
   * - window
     - 128 us (128 periods of the 1 MHz ripple)
   * - VIN word
     - 25 uV a count, 102 mV full scale, so 60 mV reads 2400
   * - VOUT word
     - 0.25 uV a count, 1.02 mV full scale. Codes worse than about 35 dB saturate, which does
       not matter because they lose anyway.

The window matters as much as the total time. The magnitude of a noisy phasor is biased upward
and, once the noise in one window exceeds the signal, hardly moves with the signal, so many
short windows waste most of the integration time. We checked this with a Monte Carlo of the words
(2,000 searches per setting, numpy, not kept in the project), using the model's 16 transfers at
tt and the plan's 115 nV/rtHz, which is 2 dB worse than the .noise figure, so the table errs on
the safe side:

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 25 25

   * - Window
     - Windows
     - Time a code
     - Mean loss from the best (dB)
     - Searches beyond 0.5 dB
   * - 1 us
     - 2048
     - 2.0 ms
     - 5.5
     - 66 %
   * - 16 us
     - 128
     - 2.0 ms
     - 2.3
     - 34 %
   * - 32 us
     - 128
     - 4.1 ms
     - 1.0
     - 14 %
   * - 128 us
     - 32
     - 4.1 ms
     - 0.14
     - 2.1 %
   * - 128 us
     - 64
     - 8.2 ms
     - 0.02
     - 0.2 %
   * - 128 us
     - 128
     - 16.4 ms
     - 0
     - 0

The earlier estimate of 2 ms a code for 1 dB held for the schematic core, whose best code sat
near 61 dB with 0.25 uV between neighbours at 10 mV. The extracted core cancels 18 dB deeper, so
the same noise costs more decibels, even though a miss still leaves more than 72 dB. With
64 windows of 128 us, a 50 mV ripple gives 1.6 % of searches beyond 0.5 dB and 40 mV gives 8.6 %.

Testbench
---------

``signoff sim signoff/padripple.toml logic`` runs benches/logic.py. It first runs 16 copies of
padripple_model (one per code) with 60 mV of 1 MHz ripple on VIN at 1.8 V and 10 mA, and takes
each code's transfer from Fourier sums over four periods after four periods of settling
(tb_model_transfer.sv). The search testbench (tb_trim_search.sv) then plays the detector. At each
strobe it forms both words from the case's input amplitude and the transfer of the code that was
on ``trim`` when the window began, adds seeded Gaussian noise to each quadrature for the noise
cases, and rounds the magnitude to the word. The noise density is the constant OUTPUT_NOISE at
the top of the testbench. trim_search runs at its default parameters, which are the production
counts, and the testbench stops if they differ from its own.

Both simulators run the model, the search testbench and the reset test. Verilator builds with
``--x-assign unique --x-initial unique`` and runs the reset test with seeds 1, 2 and 3
(``+verilator+rand+reset+2``). A build or run that fails makes the bench exit non-zero, so
signoff takes no figure from it. ``failures`` is the sum over both simulators.

Every search is also checked on the way: the codes must step from 0 to 15 one at a time,
``fallback`` must stay low until the end, and ``trim`` must hold its result for eight more
strobes after ``done``.

.. list-table::
   :header-rows: 1
   :widths: 28 48 24

   * - Case
     - Stimulus
     - Expected
   * - steady_exact
     - model transfers, 60 mV at every code, no noise
     - the model's best code (8), which the words must rank first as well
   * - steady_noise_seed1 to 3
     - the same with noise, three seeds
     - within 0.5 dB of the model's best
   * - model_rising_3pct
     - model, input from 45 mV rising 3 % a code
     - the best ratio of the words
   * - model_best_largest
     - model, 100 mV at the best code and 45 mV elsewhere, so the output alone picks code 9
     - the best ratio (8)
   * - model_alternating_noise_seed1
     - model, 60 and 100 mV at even and odd codes, with noise
     - within 0.5 dB of the best
   * - flat_rising_4pct, flat_best_largest, flat_falling_3pct
     - a flat curve with its best at code 6 (10.5 uV at 10 mV, neighbours 0.25 uV above), with
       the input rising 4 % a code, 100 mV at code 6 and 60 mV elsewhere, or falling 3 % a code
     - code 6. The testbench fails the case if the lowest output alone would also be code 6.
       A rise of 2 % a code would not tell them apart.
   * - small_first, small_middle
     - 30 mV at code 0 or code 7, 60 mV elsewhere
     - code 8 and fallback
   * - none_first, none_middle, none_last
     - no ripple at code 0, 9 or 15
     - code 8 and fallback
   * - threshold_exactly, threshold_one_below
     - every input word at 1600, then one code at 1599
     - no fallback (code 4, the lowest output), then fallback
   * - equal_ratio_larger_first, equal_ratio_smaller_first
     - words 4000/200 and 2000/100 at codes 3 and 9, in both orders, 3000/600 elsewhere
     - code 3
   * - equal_ratio_first_and_last
     - equal lowest ratios at codes 0 and 15
     - code 0
   * - all_ones, all_ones_output_one_less, all_ones_input_one_more, all_ones_last_code
     - all words 4095 at 64 samples, with one code's output at 4094 (code 11 or 15) or one code's
       input at 4095 against 4094 elsewhere (code 13)
     - code 0, 11, 13 and 15
   * - reset_mid_search, search_after_reset
     - reset dropped between clock edges while code 5 is summed, strobes still coming, then a
       new start without a further reset
     - code 8, done and fallback low during and after reset, then the best code

The reset test (tb_trim_reset.sv) starts with rst_n high and drops it from the initial block.
It checks at every clock during reset and after release that all three outputs are known and
at their reset values, runs a whole search with the outputs known at every clock, and resets
again from ``done``. In Icarus an unknown is found with ``(^{trim, done, fallback}) === 1'bx``,
because Icarus 13 reads ``$isunknown`` as true for known values.

The planted fault tests/faults/trim_output_only.patch makes the search keep the lowest output
sum. The cases with changing input ripple then pick the wrong code, so trim_logic_bench fails.

Results
-------

From ``signoff sim signoff/padripple.toml logic flow -j 2``, with the model and its parameters
at tt:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Icarus
     - Verilator
   * - Failures in the search testbench (26 cases)
     - 0
     - 0
   * - Failures in the reset test
     - 0
     - 0 (seeds 1 to 3)

The flow (flow/run.py) takes trim_search through the stock OpenROAD flow on sky130hd with a
32 MHz clock, 5 % early and late derates, and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) libraries. Each corner is then timed on its own from the routed database and its SPEF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 11.85
     - 16.59
   * - Worst hold slack, removal included (ns)
     - 0.51
     - 0.23
   * - Router violations
     - 0
     -

The routed block holds 1,130 cells and 324 tap cells (11,100 um2) in a die of 25,300 um2.
The flow took 275 s on one core.
