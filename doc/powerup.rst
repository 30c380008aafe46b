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
records/powerup.toml -j 2 powerup``) at commit 66b27e4, whose circuits are
those of 96bb7f6. The time at which the differential output alone first lies
within 1 mV is given beside it, because the output common mode settles last
at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - First valid sample
     - Difference within 1 mV
     - Settled output
     - Settled CM error
     - CPU time
   * - tt, 1.80 V, 27 C
     - 7.595 us
     - 6.995 us
     - 599.44 mV
     - -0.56 mV
     - 23.7 min
   * - ss, 1.71 V, 0 C
     - 9.995 us
     - 9.595 us
     - 599.20 mV
     - -4.11 mV
     - 23.8 min
   * - ff, 1.89 V, 100 C
     - 6.595 us
     - 5.195 us
     - 599.53 mV
     - +7.03 mV
     - 23.5 min

The bias reference sets the time at every corner. Until it runs, the held
difference sits near -60 mV against the 600 mV expected. The
difference is within 1 mV one period after the tail bias (vbtail) passes
0.58 V. The output common mode, which swings by up to 580 mV while the bias
starts, returns inside 15 mV three periods later at tt, two at ss and seven
at ff. There the settled common mode already sits 7 mV from 0.9 V and the
rest of the error decays by only about a quarter each period. The
``startup`` row of the sign-off run puts the reference within 5 % of its
final current 8.76 us after the end of the ramp at ss and 0 C, 9.76 us from
its start, just ahead of the 9.995 us here. Each run took about 59 s of CPU for each simulated
microsecond, with two runs at once on the machine.

These figures predate the resized track switches (note 18 of the design
notes) and the eight tail replicas of the bias (note 20), and the bench was
not run again after them.
