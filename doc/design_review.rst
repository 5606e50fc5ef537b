Design review
=============

The plan was reviewed before design by working concrete cases through it, and a second set of
cases came from a later reading of the plan and the specification. This table keeps each finding
with its failing case, severity, the fix that went in, the bench or run that covers it and where
it stands now. Every status figure comes from the CI run of ad7914a, ``signoff run signoff/padripple.toml``
(``signoff/crossings.toml`` where noted) with the drawn core extracted and the other blocks from
their schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A 2 mm pass device at L = 0.15 um leaks over 100 uA at ff, 85 C, 1.98 V with its gate
       0.25 V below VIN, against the 5 uA divider, so VOUT rises at no load.
     - high
     - Pass device 2.4 mm at L = 0.25 um (three 800 um instances), with a design limit of 1 uA.
     - leak bench (row pass_leakage at fast), dc and loop at fast and 0 mA
     - Fixed. 0.18 uA at fast. dc reads 4.6 mV of error at fast, the loop 90 degrees at 0 mA.
   * - 2
     - An AC-coupled feed-forward path leaves only the loop below its corner, about 33 dB.
     - high
     - Feed-forward path DC coupled from a VIN/3 divider with a lead capacitor. New row psrr_band.
     - trim bench, psrr_band_db
     - Fixed. Worst from 10 Hz to 1 MHz is 58.8 dB at tt, 53.2 dB at slow and 58.0 dB at fast.
   * - 3
     - A plain five-transistor error amplifier runs out of range at the fast corner and light
       load, and its zero-error output sits at a diode voltage.
     - high
     - The error amplifier is a PMOS-input OTA with an NMOS mirror load to VSS (case 11 below).
       A resistor R_g from the summing node to VSS lowers the ea_out that a given pg needs. It
       was about 2 R_f at first and is about 0.8 R_f now (row 15).
     - dc bench, ea_headroom_mv and vout_error_mv at every corner
     - Fixed. ea_out spans 0.30 to 0.60 V over the corners with at least 295 mV of headroom. The
       diode-voltage offset is gone with the matched level shift (row 27): 2.9 to 4.6 mV of
       output error.
   * - 4
     - The feed-forward signal built with the wrong sign doubles the ripple current.
     - high
     - ffo is the sensing device's drain and drives the summing amplifier's inverting input.
     - trim bench, ff_phase_deg and trim_at_end
     - Fixed. The contribution of the path to pg/VIN at 1 MHz is at 61 degrees (tt), 55 (slow)
       and 53 (fast), so the sign is right. It is not within 20 degrees of 0 as the plan
       expected, because the difference of pg/VIN with the path on and off also holds the loop's
       own reaction, which is large at 1 MHz. No search ended on code 0 or 15.
   * - 5
     - The half-length feed-forward load is not caught by psrr_1meg_trimmed.
     - medium
     - The fault is aimed at ff_improvement_1meg.
     - fault ff_load_half_length
     - Fixed. The planted copy fails ff_improvement_1meg.
   * - 6
     - The output error budget was added up wrong and the devices were too small for it.
     - medium
     - Error amplifier pair 80/2 (160 um2), NMOS mirror 8/4, divider legs 1.41 um wide.
     - dc bench, vout_error_mismatch with 30 samples at each corner
     - Fixed. Worst sample 10.1 mV at tt, 10.2 mV at slow and 11.2 mV at fast.
   * - 7
     - The quiescent budget missed the feedback network and bias branches.
     - medium
     - R_f + R_ff near 350 kOhm, bias branches of 1 uA.
     - iq bench, dc bench rf_current_ua
     - Fixed. 193.6 uA at tt. R_f carries 3.2 to 4.8 uA.
   * - 8
     - A whole-circuit transient resolves the output ripple too coarsely to judge 40 dB.
     - medium
     - Detrended Fourier fit over 10 periods, tight tolerances, a kit-resistor divider of 1/321 as
       a calibration and a drift figure that voids the run above 50 uV.
     - whole bench, calibration_db and drift_uv
     - Fixed. calibration_db is under 1e-5 dB and drift under 8 uV. With the feed-forward
       path off the whole bench read 36.057 dB against the trim bench's 36.054 dB (tt, an
       earlier netlist, run once outside CI).
   * - 9
     - A bias whose start-up branch never fires, or never turns off, still passes a ratio row.
     - medium
     - bias_ratio reads 0 outside 3 to 8 uA or with the start-up branch above 1 % at the end.
     - start bench, faults bias_startup_stuck and bias_startup_no_injector
     - Fixed. The stuck-on copy reads 0 at every corner and ramp. A copy with the injector's
       gate on VSS reads under 3e-4 at slow and tt with both ramps and at fast with the 1 us
       ramp (start bench through ``signoff sim`` on a patched copy of the schematic), and the
       faults check catches it. At fast with the 1 ms ramp it starts from device leakage alone
       and reads 1, so that one condition cannot show a missing injector.
   * - 10
     - Bank nodes up to 0.8 V make the switch resistance uneven at ss, -20 C, 1.62 V.
     - low
     - Bank at the ffo end (about 0.4 V), switches 3.5/0.15 on VIN-driven inverters.
     - trim bench, bank_step_max_pct and bank_monotonic
     - Open. The bank is monotonic at every corner. With R_ff0 at 29 bank units its largest step
       is 3.3 % at tt and fast and 3.8 % at slow, against the 3.5 % target. It is on the pending
       list.
   * - 11
     - VIN ripple reaches ea_out and defeats the cancellation (second reading, case 1).
     - high
     - PMOS pair with an NMOS mirror load to VSS, output at the pair's drain, pair wells on the
       tail. Simulation then showed a second path: the bias core's own ripple (3 % of VIN at
       1 MHz on its NMOS gate) rode on every tail current and put 7 % of VIN on ea_out. The
       bias outputs now take their gate through a 1 MOhm, 3.3 pF filter.
     - trim bench, ff_improvement_db
     - Fixed. The path improves rejection at 1 MHz by 27.4 dB at tt.
   * - 12
     - The feed-forward pair's fixed level drifts with temperature, and the locked corners hide
       the crossings (second reading, case 2).
     - medium
     - The level comes from VREF through about 1 MOhm with 3.2 pF to VSS. New rows at
       ss, 1.98 V, -20 C and ff, 1.62 V, 85 C, with the code trimmed at 27 C and 1.8 V.
     - signoff/crossings.toml, rows psrr_1meg_crossing and psrr_band_crossing
     - Fixed. 63.1 dB (band 54.8 dB) cold at 1.98 V, 67.6 dB (band 56.5 dB) hot at 1.62 V.
   * - 13
     - An on-chip search under uncontrolled input ripple keeps the wrong code (second reading,
       case 3).
     - medium
     - The logic must compare output to input ripple for each code under a known steady ripple,
       keep code 8 when the input ripple is too small, and be tested with ripple that changes
       between codes.
     - logic bench (row trim_logic_bench), planted fault trim_output_only
     - Fixed in the logic. trim_search compares the cross-multiplied ratio, falls back to code 8
       on any code with too little input ripple, and passes 26 cases in Icarus and Verilator,
       among them input ripple that changes between codes (doc/trim_logic.rst). The planted
       search on the output alone fails 12 checks.
   * - 14
     - VIN couples onto ea_out, which reaches pg about 2.75 times over. 10 fF from VIN to ea_out
       in a copy of the trim bench moved the best code to 0 and left 10.8 dB of improvement.
     - high
     - In the drawn core ea_out runs on metal2 between VSS lines over a VSS plate, away from VIN
       rails and wells, and the summing pair sits at the ea_out pin. The extraction gives ea_out
       no capacitance to VIN (5.9 fF to the summing tail, 3.3 fF to d1, 1.9 fF to VSS, 1.3 fF to
       inm). The bank was re-centred on the extracted core (lead capacitor 5x5, R_ff0 of 23
       units). New row trim_code_inside keeps the best code off 0 and 15.
     - psrr_1meg_trimmed, ff_improvement_1meg and trim_code_inside on the extracted core;
       psrr_1meg_mismatch (10 samples at tt)
     - Fixed. Codes 9, 7 and 11 at tt, slow and fast, 71.3, 61.1 and 68.4 dB, 27.4 dB of
       improvement at tt. The ten mismatch samples trim to codes 7 to 10 and read 69.3 to
       77.3 dB. The extraction still gives ea_out no capacitance to VIN. The bank was re-centred
       once more for the reworked error amplifier (row 26).
   * - 15
     - With FF_EN low, or at a low code, ea_out had to climb near the error amplifier's tail at
       fast and no load. Output error 32.3 mV with FF_EN low at code 0, and the code moved the
       DC output by 8.5 mV with the path on.
     - medium
     - R_g of two units (about 0.8 R_f) lowers the ea_out that a given pg needs by 30 % and
       makes ea_out almost independent of the code. The lower input common mode then needed lvt
       mirrors in the summing amplifier, and the error amplifier's tail went to 12 uA to keep its
       output pole above the loop crossover (doc/failures.rst). New rows vout_error_ff_off and
       code_shift (the project's own 3 mV).
     - modes bench, rows vout_error_ff_off and code_shift at every corner
     - Fixed. FF_EN low reads at most 5.9 mV (fast), and the code moves VOUT by at most 1.04 mV
       (fast).
   * - 16
     - A trimmed part can sit at code 0 or 15, where the loops had been measured only on copies
       of the decks (54.4 degrees at code 15, slow, 10 mA).
     - medium
     - None needed in the circuit. The loop decks take the code as a parameter (8 unless a row
       sets another), and new rows run them at codes 0 and 15.
     - loop and sa_loop decks as benches loop_code and sa_loop_code, rows
       phase_margin_code_ends and sa_phase_margin_code_ends
     - Fixed. Worst 53.9 degrees (regulation loop, code 15, slow, 10 mA) and 78.8 degrees
       (summing loop, code 0, fast, 0 mA).
   * - 17
     - A bias copy whose injector gate is on VSS was thought to start from leakage at tt.
     - low
     - Planted as fault bias_startup_no_injector. Row 9 gives what the start bench read.
     - faults check, spec:bias_startup
     - Fixed. Caught at slow and tt with both ramps and at fast with the 1 us ramp.
   * - 18
     - The on-chip search against the regulator's own noise. At a 10 mV test ripple neighbouring
       codes differ by 0.25 uV at the output, so a 10 us detector orders the codes at random, and
       sums of thousands of samples wrap if their products are not widened.
     - high
     - Settling count, sample count and threshold are parameters sized from the .noise figure
       (92 nV/rtHz at 1 MHz, tt, extracted core), with a 60 mV test ripple, 64 windows of
       128 us a code and a comparison in full product width. The testbench adds seeded noise to
       each window and runs the widths at production counts with all-ones words.
     - logic bench (row trim_logic_bench)
     - Fixed. Every noisy case lands within 0.5 dB of the model's best, and the all-ones cases
       pass in both simulators.
   * - 19
     - The model had VIN only through the feed-forward path and the pass device, while ea_out
       carries VIN through the amplifiers' own supply paths, and a 1 ns step adds phase at
       1 MHz. model_agreement would fail at tt and fast.
     - high
     - Supply terms of VIN on ea_out and on pg, fitted from closed-loop runs with ripple on VIN
       and on the load (an opened loop at vfb gave 23 dB of error, doc/failures.rst), a 0.1 ns
       step and states updated in signal order.
     - model bench, row model_agreement
     - Fixed. 0.007, 0.014 and 0.033 dB at tt, slow and fast, in Icarus and Verilator alike.
   * - 20
     - The half-length feed-forward load fault moves model and transistors alike, so it cannot
       show that a model figure moves through model_agreement.
     - medium
     - Project row model_ff_improvement (at least 15 dB at tt) and a second fault entry with the
       same patch.
     - fault ff_load_half_length_model
     - Fixed. The model's improvement is 27.4 dB, and the planted copy fails the row.
   * - 21
     - trim_search never drove the transistor regulator, and production counts cannot run in
       ngspice.
     - medium
     - whole_logic bench: the whole regulator with trim_search in Icarus through d_cosim at
       reduced counts and a behavioural synchronous detector in the testbench, at tt, slow and
       fast, with rows on the rejection after the search and its loss against an AC sweep at
       the corner.
     - rows logic_rejection, logic_search_loss, logic_fallback
     - Fixed. trim_search chose codes 8, 12 and 12 at tt, slow and fast, against the AC sweep's
       best of 9, 12 and 12, and the rejection after the search is 70.8, 76.2 and 69.1 dB, a
       loss of 0.52, -0.60 and 0.20 dB.
   * - 22
     - The soft start acts only through the amplifiers, which are not biased for several
       microseconds after EN rises or VIN comes up. Once pg's pull-up is released, R_f and the
       summing network take pg past VIN less a threshold within about 1 us and the pass device
       conducts 190 to 222 mA.
     - high
     - pg's pull-up in the pass stage is on from power-up and while EN is low. It is released
       by run, a flag from a replica of one amplifier sink on the filtered bias gate, against
       an eighth of the bias mirror, which holds rdy_n high from power-up through a capacitor to
       VIN. The planned ramp on a third input of the error amplifier was not enough by itself
       (doc/failures.rst, "Soft start below the error amplifier's input range" and "Error
       amplifier output ceiling at release"): the amplifier's mirror now has a level shift that
       lets its input work from 0 V, and a start clamp sinks current from the summing node
       while vfb runs ahead of the ramp.
     - rows inrush_supply (1 us and 1 ms ramps), inrush_enable, start_guard_release,
       bias_startup_enable at every corner; fault soft_start_no_cap
     - Fixed. Peak VIN current at no load 24.3, 20.2 and 28.9 mA for a 1 us supply ramp, 18.1,
       20.3 and 13.5 mA for a 1 ms ramp and 24.2, 20.2 and 37.4 mA for EN rising (tt, slow,
       fast); the run flag is high at the end of every case, and the soft start's planted fault
       is caught.
   * - 23
     - The ramp did not fit the benches that carry locked rows: the whole bench stopped at
       80 us and whole_logic started its search at 32 us, partway up the ramp, and a ramp
       device still sharing the tail would move VOUT across the fit window.
     - high
     - The ramp is clamped 0.49 to 0.82 V above VREF by a 0.42/4 lvt device, where the ramp
       input is off. The whole bench now stops at 150 us with its window from 140 us, and
       whole_logic starts its search at 130 us, after VOUT has settled within 20 uV at every
       corner. The datasheet's start-up deck runs to 200 us. The loads of these benches are
       resistors, since the soft start holds the pass device off while VIN is already up.
     - rows regulation_tt, regulation, startup, logic_rejection, logic_search_loss; CI wall time
     - Fixed. Start-up 79.1, 91.9 and 67.6 us at tt, slow and fast against the locked 100 us.
   * - 24
     - Shutdown as planned turns the bias start-up injector on: the start-up stack and keeper
       are PMOS gated by nb, so nb at VSS turns the stack on and the injector conducts between
       pb and nb, about 40 uA against a 1 uA standby.
     - medium
     - A PMOS switch in series with the start-up stack at VIN, off in shutdown, and NMOS
       switches holding sx and nb at VSS. The VIN/3 divider and R_f's summing end have their
       own switches, the soft start's current source has its gate pulled to VIN, and VOUT is
       discharged through 1 kOhm.
     - rows standby_current and shutdown_discharge at every corner; start bench case of EN
       rising with VIN present (bias_startup_enable); fault divider_switch_missing
     - Fixed. 0.003, 0.001 and 0.49 uA of standby current and 2.9, 3.3 and 2.6 ms to discharge
       at tt, slow and fast, and the planted divider fault is caught.
   * - 26
     - The trimmed rejection at 1 MHz fell from 79.1 to 64.0 dB at tt with EN and the soft start,
       the same in every mismatch sample, so a systematic phase moved. The level shift's sources
       from VIN were suspected.
     - high
     - Traced part by part (doc/failures.rst, "Cancellation depth lost to VIN ripple on VREF"):
       the soft start's amplifier put VIN ripple on VREF through its input's overlap capacitance,
       at -66 dB. Its pair is now 3/0.3. The error amplifier's level shift is matched on both
       sides (row 27), and R_ff0 went from 23 to 29 bank units to re-centre the optimum.
     - project row psrr_1meg_deep (at least 60 dB at every corner); psrr_1meg_mismatch;
       sweeps/trace_cancellation.py
     - Fixed. 71.3, 61.1 and 68.4 dB at tt, slow and fast; the ten mismatch samples read 69.3 to
       77.3 dB. Slow is held by the trim's magnitude, since its code is chosen at 27 C and 1.8 V.
   * - 27
     - The level shift left the mirror's devices at different drain voltages, and the output
       error grew to 22.7 mV in the worst of 30 samples at fast.
     - medium
     - A matched shift: 2 uA into each side, an lvt diode onto d1 and four of it as a cascode onto
       the output-side mirror drain, so that both drains sit at one voltage and both sides see
       the same current from VIN. The NMOS sink mirror is gone.
     - project row vout_error_mismatch_tight (at most 15 mV in 30 samples at every corner)
     - Fixed. Worst sample 10.1, 10.2 and 11.2 mV at tt, slow and fast.
   * - 28
     - Output noise 52.0 uVrms from 10 Hz to 100 kHz at tt, mostly the mirror's flicker noise.
     - medium
     - Mirror 16/8, pair 160/2, tail 16 uA, shift sources of long units, and the output divider
       at 10 uA. The three largest contributors are named in doc/failures.rst.
     - project rows output_noise (at most 30 uVrms at tt) and resistor_thermal_noise; fault
       ea_mirror_quarter_area
     - Fixed. 26.7 uVrms at tt, with the divider's poly at 1.000 of 4kTR; the mirror at a quarter
       of its area reads 34.5 uVrms in the faults check and is caught.
   * - 29
     - CI took 2472 s. Under the kit's ngspice mode every dc point and every op started cold and
       went through gmin stepping.
     - medium
     - The dc, modes and dropout benches sweep in slow transients from one operating point, and
       the trim search, the trim bench and the model bench start their operating points from one
       solved cold in a run of its own (doc/failures.rst, "Cold operating points under the kit's
       ngspice mode").
     - CI wall time
     - Fixed. The CI run of ad7914a took 1066 s on 8 cores; the longest runs are the three whole_logic
       transients, about 7 minutes each.
   * - 30
     - The datasheet gave the trim direction reversed, and the VIN-ramp inrush rows left out that
       VREF rises with VIN.
     - low
     - Both corrected in the documents, with the larger spike when VREF is present.
     - no bench
     - Fixed in the documents.
