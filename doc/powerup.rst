.. ===========================================================================
.. powerup.rst    whole circuit from a supply ramp to valid samples
.. ===========================================================================

Power-up
========

1. Testbench
------------

``benches/powerup.sp`` holds the whole circuit as the sign-off benches do,
with the OTA and CMFB extracted and every other block from its schematic. The
supply ramps from 0 to its corner value in 1 us through 1 Ohm. vcm ramps to
0.9 V with it, and the phases, rst_n and the trim pin at 1 (code 32) follow
the supply ramp through 100 Ohm with 0.5 ns edges. The clocks run from the
start and rst_n is released at 2 us, 1 us after the ramp ends. Channel 0 is
selected and driven with +300 mV differential at 0.9 V CM through 1 kOhm a
side, from t = 0. The run lasts 24 us (120 periods).

A held sample is valid when its differential output at 195 ns of its period
is within 1 mV of the settled value (the last sample, checked against the four
before it) and its output common mode is within 15 mV of 0.9 V. The bench
prints every sample, and ``first_sample_us``, the time from the start of the
ramp to the first valid sample after which every sample stays valid.

2. Results
----------

The following table gives the figures of ``make powerup`` (``signoff sim
records/powerup.toml -j 3 powerup``) on the circuits and bench of commit
bb3d33c: the resized track switches (note 18 of the design notes), sixteen
tail replicas in the bias (note 22), the wire loads of note 23, and the step
capped at 1 ns as in the
sign-off decks, with ngspice's default solver (Sparse 1.3). The time at which
the differential output alone first lies within 1 mV is given beside it,
because the output common mode settles last at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - First valid sample
     - Difference within 1 mV
     - Settled output
     - Settled CM error
     - Wall time
   * - tt, 1.80 V, 27 C
     - 7.195 us
     - 6.795 us
     - 599.52 mV
     - +2.67 mV
     - 22.8 min
   * - ss, 1.71 V, 0 C
     - 9.995 us
     - 9.795 us
     - 599.24 mV
     - -1.84 mV
     - 22.1 min
   * - ff, 1.89 V, 100 C
     - 8.195 us
     - 5.195 us
     - 599.56 mV
     - +11.75 mV
     - 22.3 min

The bias reference sets the time at every corner. Until it runs, the held
difference sits near -60 mV against the 600 mV expected, and it stays
within 1 mV from the sample at which the tail bias (vbtail) passes about
0.61 V at tt, 0.65 V at ss and 0.61 V at ff. The output common mode, which
swings by up to 870 mV while the bias starts, comes inside 15 mV two periods
later at tt and one at ss. At ff it is inside 15 mV at 5.195 us,
rises to 31 mV above vcm by 6.0 us, and decays towards its settled 11.7 mV
slowly enough that it is back inside 15 mV only at 8.195 us, 15 periods
after the difference. The
``startup`` row puts the reference within 5 % of its final current 9.59 us
after the end of the ramp at ss and 0 C (``signoff sim`` of the same
circuits); the first valid sample at 9.995 us from the start of the ramp
comes from the reference being close enough before it reaches 5 %.

The three corners ran at once, with nothing else on the machine.

A run on the circuits of 0e3302f, before the wire loads, gave 7.195, 9.995
and 7.995 us, with settled CM errors of +2.49, -1.82 and +11.42 mV.

An earlier run, at commit 66b27e4 with the circuits of 96bb7f6 (before the
resized track switches and the bias replicas) and a 0.2 ns step cap, gave
7.595, 9.995 and 6.595 us, with settled CM errors of -0.56, -4.11 and
+7.03 mV.
