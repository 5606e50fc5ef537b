Model records
=============

These figures come from padripple_model (real numbers, Verilator), not from the transistors. The
model bench fits the model at the typical process with the extracted core, once for each
temperature below, and the model is then driven with a 10 mV sine on VIN at 10 mA. Rejection is
read by a Fourier sum over whole periods after 20 us of settling. At 27 C and 1.8 V the model
agrees with the transistors' 16-code search at 1 MHz (model bench, ``psrr_error_db``).

The model meets the transistors' rejection at 1 MHz by construction. The model bench also
compares it with the transistors at 100 kHz and 3 MHz, where nothing in the fit meets them, and
requires it within 3 dB there (``psrr_judged_error_db``). Figures further from 1 MHz are
estimates.

The records were made by ``make model-records``, which runs::

    signoff sim -j 2 signoff/padripple.toml model --corner tt --at temp=-20,27,85 --out build/signoff/model-records

and then ``python3 model/records.py``.

Rejection against frequency at 27 C for every code (dB, trimmed code 9):

====  =======  =====  ======
Code  100 kHz  1 MHz  10 MHz
====  =======  =====  ======
0     52.1     58.1   51.3
1     52.5     59.0   51.3
2     52.9     60.1   51.2
3     53.4     61.2   51.2
4     53.9     62.7   51.0
5     54.4     64.4   51.0
6     55.1     66.6   50.9
7     55.7     69.3   50.9
8     56.5     70.8   50.3
9     57.4     71.3   50.2
10    58.4     68.8   50.0
11    59.4     66.4   49.9
12    60.9     63.6   49.6
13    62.5     61.7   49.5
14    64.7     59.9   49.2
15    67.4     58.5   49.1
====  =======  =====  ======

Rejection at the code trimmed at 27 C and 1.8 V, over temperature, with the model fitted at each
temperature (dB, worst over 10 kHz to 10 MHz):

===============  ====  =====  =====
Temperature (C)  Code  1 MHz  Worst
===============  ====  =====  =====
-20              9     71.9   47.6
27               9     71.3   48.0
85               9     67.6   48.4
===============  ====  =====  =====

.. image:: plots/model_psrr_codes.png
