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
each file. The figures are those of the run on commit 8b2e073, whose circuits
are those of de3ee8d (note 32 of the design notes). It took 33 minutes
beside the three power-up runs.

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
     - 0.0010 / 0.0010 / 0.0010
     - 94.47 / 97.51 / 97.31
     - -105.32 / -105.43 / -105.50
     - -94.47 / -97.51 / -97.31
   * - ss
     - 0.3 / 0.9 / 1.5
     - 0.0014 / 0.0014 / 0.0014
     - 92.74 / 94.89 / 94.84
     - -106.28 / -106.42 / -106.52
     - -92.74 / -94.89 / -94.84
   * - ff
     - 0.3 / 0.9 / 1.5
     - 0.0019 / 0.0019 / 0.0019
     - 90.84 / 92.23 / 92.22
     - -103.93 / -104.01 / -104.06
     - -90.84 / -92.23 / -92.22

The third harmonic sets the SFDR at every corner and CM, most of it from the
hold stage's transfer, and the largest ramp error is 0.020 LSB of 10 bits
(ff). On the circuits of 6215811, before the bootstrapped track path and
note 32, the worst figures were 0.0255 % (ff, 1.5 V CM, from the leakage of
the seven off channels at 100 C) and 64.9 dB (ss, 0.9 V CM, the fifth
harmonic of the track path).
