Model records
=============

These figures come from padripple_model (real numbers, Verilator), not from the transistors. The
model bench fits the model at the typical process with the extracted core, once for each
temperature below, and the model is then driven with a 10 mV sine on VIN at 10 mA. Rejection is
read by a Fourier sum over whole periods after 20 us of settling. At 27 C and 1.8 V the model
agrees with the transistors' 16-code search at 1 MHz (model bench, ``psrr_error_db``).

Each block of the model is fitted to meet the transistors exactly at 1 MHz, so the figures away
from 1 MHz are estimates. Below 1 MHz they read high: the trim bench finds a worst of 63.3 dB
from 10 Hz to 1 MHz at tt on the extracted core, where the model reads 68.5 dB at 10 kHz.

The records were made by ``make model-records``, which runs::

    signoff sim -j 2 signoff/padripple.toml model --corner tt --at temp=-20,27,85 --out build/signoff/model-records

and then ``python3 model/records.py``.

Rejection against frequency at 27 C for every code (dB, trimmed code 8):

====  =======  =====  ======
Code  100 kHz  1 MHz  10 MHz
====  =======  =====  ======
0     55.9     57.6   54.9
1     56.6     58.6   54.7
2     57.5     59.8   54.3
3     58.4     61.1   54.0
4     59.7     63.0   53.4
5     61.1     65.1   53.1
6     62.8     68.3   52.7
7     64.9     72.2   52.4
8     68.6     79.2   51.5
9     73.6     72.5   51.1
10    89.3     67.4   50.6
11    76.0     64.1   50.2
12    68.7     61.4   49.5
13    65.1     59.4   49.1
14    62.3     57.7   48.5
15    60.3     56.2   48.1
====  =======  =====  ======

Rejection at the code trimmed at 27 C and 1.8 V, over temperature, with the model fitted at each
temperature (dB, worst over 10 kHz to 10 MHz):

===============  ====  =====  =====
Temperature (C)  Code  1 MHz  Worst
===============  ====  =====  =====
-20              8     78.3   50.5
27               8     79.2   51.5
85               8     70.3   52.3
===============  ====  =====  =====

.. image:: plots/model_psrr_codes.png
