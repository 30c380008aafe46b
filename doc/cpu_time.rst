.. ===========================================================================
.. cpu_time.rst    simulation time of the benches
.. ===========================================================================

CPU time
========

1. Whole-circuit transient
--------------------------

Every simulation runs with ``reltol=1e-4``. The ``function`` bench, 1.8 us of
whole-circuit transient with the control logic as kit cells, took 86.8 s of
user CPU at tt on an otherwise idle machine (``/usr/bin/time -v signoff sim
signoff/rinth.toml function --corner tt``, schematic, with the S_sh dummies
and the 12-finger input pair), which is about 48 s for each microsecond. An
earlier run of the first cut, with other simulations on the machine, took
97.6 s, about 54 s for each microsecond. Both are above the 40 s per
microsecond that the plan allows, so the full run takes longer than planned.
After the switches were resized for the track distortion, the same bench
took 87.41 s at tt (48.6 s for each microsecond), with the schematic OTA
and CMFB. It was not timed alone with the extracted OTA and CMFB.

The power-up testbench (``make powerup``, 24 us of whole-circuit transient
with the extracted OTA and CMFB) took 23.5 to 23.8 minutes a corner with two
corners running at once, about 59 s for each microsecond.

2. Sign-off run
---------------

The following table gives the wall time of ``signoff run
signoff/rinth.toml`` on 8 cores, as the tool reports it, and of the whole
``.ci/run`` in a clean clone with an empty HOME, as it prints it.

.. list-table::
   :header-rows: 1

   * - Run
     - Spec check
     - Faults
     - Whole CI
   * - First cut, ``signoff run`` alone
     - 946 s
     - 44 s
     - not run
   * - First cut with new clocks (03bc7eb), clean-clone CI, failed: hold operating point at tt, 0 C
     - 798 s
     - 28 s
     - 924 s
   * - Refresh-plate nodeset (54586bf), clean-clone CI, failed: hold operating point at ss, 0 C
     - 930 s
     - 34 s
     - 1074 s
   * - S_sh dummies, 12-finger input pair, shunt (4b33a32), clean-clone CI, SIGNOFF OPEN
     - 838 s
     - 32 s
     - 974 s
   * - Drawn OTA and CMFB, mismatch rows, track bench (5e11712), clean-clone CI, failed: output CM and OTA bandwidth with the extracted core
     - 1559 s
     - 48 s
     - 1788 s
   * - vbp bypass, shorter degeneration resistor (96bb7f6), clean-clone CI, SIGNOFF OPEN; ota and cmfb SIGNOFF PASS
     - 1354 s
     - 47 s
     - 1615 s
   * - README and notes only (01deb98), clean-clone CI, same figures
     - 1274 s
     - 39 s
     - 1545 s
   * - Model, logic and flow benches, resized track path, bias replicas (ac3242f), clean-clone CI, SIGNOFF PASS on all three; the model bench ran its decks one after another and the tests ran before the sign-off
     - 1659 s
     - 273 s
     - 2080 s
   * - Model bench with its decks side by side, tests beside the sign-off (e90447b), clean-clone CI, SIGNOFF PASS on all three, same figures but the model's 1 ns spectra; the CI time misses its 30-minute aim
     - 2001 s
     - 141 s
     - 2144 s
