.. ===========================================================================
.. sweep.rst    long records of the model
.. ===========================================================================

Long model records
==================

1. Runs
-------

The records below are too long for CI and come from the real-number model
alone. ``make sweep`` runs the ``model`` bench at tt, ss and ff, which
writes each corner's parameter file from the block decks (extracted OTA and
CMFB, other blocks from their schematics), and then ``model/sweep.tcl`` on
each file. The figures are those of the run at commit 6215811, which took
11.5 minutes on 3 cores (34 minutes of CPU).

Each corner gets two records at each input CM:

- a slow ramp from -400 to +400 mV differential, one level a conversion,
  4096 levels (four for each code of a 10-bit converter over the 1.6 V
  output span), without kT/C noise, judged from the end-point line;
- a coherent spectrum of 16384 samples at 5 MS/s with 7537 cycles of a
  full-scale sine (2.3001 MHz), with kT/C noise from a fixed seed.

2. Results
----------

The following table gives the largest error from the end-point line, as a
share of the 1.6 V span, and the SFDR with its limiting spur. The
specification's rows are 0.05 % on 17 levels (judged on transistors in CI)
and 62 dB on 1024 samples (judged on the model in CI); no figure here
misses either.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input CM (V)
     - Linearity, 4096 levels (%)
     - SFDR, 16384 samples (dB)
     - HD2 (dB)
     - HD3 (dB)
   * - tt
     - 0.3 / 0.9 / 1.5
     - 0.0018 / 0.0018 / 0.0019
     - 77.79 / 71.90 / 71.14
     - -105.39 / -106.77 / -105.26
     - -77.79 / -71.90 / -71.14
   * - ss
     - 0.3 / 0.9 / 1.5
     - 0.0026 / 0.0026 / 0.0026
     - 81.11 / 64.93 / 70.80
     - -106.42 / -105.88 / -106.26
     - -81.11 / -69.03 / -70.80
   * - ff
     - 0.3 / 0.9 / 1.5
     - 0.0091 / 0.0091 / 0.0255
     - 65.17 / 80.92 / 70.75
     - -104.89 / -105.10 / -104.63
     - -65.17 / -80.92 / -70.75

At ss and 0.9 V CM the SFDR is set by the fifth harmonic of the track path
(HD3 -69.0 dB), as in the 1024-sample run of the ``model`` bench (64.85 dB).
The ramp at ff and 1.5 V CM shows the largest error, 0.26 LSB of 10 bits,
from the leakage of the seven off channels into the mux node at 100 C,
which grows with the level.
