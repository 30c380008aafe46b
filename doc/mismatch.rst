.. ===========================================================================
.. mismatch.rst    own mismatch rows at every corner
.. ===========================================================================

Mismatch rows at every corner
=============================

1. Runs
-------

Three rows of the project's own hold figures under mismatch: the held output
common mode (``hold_cm_mismatch``, function bench), the gain error
(``gain_mismatch``, gain bench) and the trim reach to either end code
(``trim_range_low`` and ``trim_range_high``, trimstep bench at 0 and
100 C). Each takes 10 samples with the sign-off tool's fixed seeds. CI runs
each row at its worst corner alone, and ``make mismatch`` runs all three
corners (``signoff sim signoff/rinth.toml function gain --samples 10`` and
``signoff sim signoff/rinth.toml trimstep --at temp=0,100 --samples 10``,
each at tt, ss and ff). The specification's own mismatch row, the offset
after trim, runs at every corner in CI.

The figures below are those of ``make mismatch`` on commit 8b2e073, whose
circuits are those of de3ee8d, with the OTA and CMFB extracted and every
other block from its schematic (the trim reach from the trim DAC's
schematic). It took 10.5 minutes for the function and gain samples and
0.8 minutes for the trim reach on 8 cores. The samples of the corner that
CI keeps read the same, to every digit printed, as in the clean-clone CI
run of de3ee8d.

2. Results
----------

The following table gives the worst sample of each row at each corner, with
the corner that CI keeps in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``hold_cm_mismatch``, worst output CM error of 8 held samples (mV)
     - 10 max
     - 4.89 (sample 7)
     - 5.43 (sample 7)
     - **5.81 (sample 10)**
   * - ``gain_mismatch``, gain error against 2 (%)
     - -0.5 to +0.5
     - -0.099 (sample 6)
     - **-0.109 (sample 6)**
     - -0.106 (sample 6)
   * - ``trim_range_low``, reach to code 0 (mV)
     - 16 min
     - 16.87 (0 C, sample 5)
     - **16.66 (0 C, sample 5)**
     - 17.01 (0 C, sample 5)
   * - ``trim_range_high``, reach to code 63 (mV)
     - 16 min
     - 16.84 (0 C, sample 5)
     - **16.62 (0 C, sample 5)**
     - 16.99 (0 C, sample 5)

The corner that CI keeps is the worst of the three for every row. A change
that moves another corner past it would show here and not in CI, so the
record is to be run again with any change to the OTA, the CMFB, the bias,
the trim DAC or the sampling network.
