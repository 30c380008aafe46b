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
records/powerup.toml -j 3 powerup``) on commit 8b2e073, with the OTA and
CMFB extracted and their fingers merged, whose circuits are those of de3ee8d:
the OTA's output branch and cascode biases of note 32 of the design notes,
with the start-up of note 29 and the CMFB and replicas of note 30. The time
at which the differential output alone first lies within 1 mV is given
beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - First valid sample
     - Difference within 1 mV
     - Settled output
     - Settled CM error
     - Wall time
   * - tt, 1.80 V, 27 C
     - 2.395 us
     - 2.395 us
     - 599.11 mV
     - -1.79 mV
     - 32.8 min
   * - ss, 1.71 V, 0 C
     - 2.395 us
     - 2.395 us
     - 599.07 mV
     - -1.94 mV
     - 33.3 min
   * - ff, 1.89 V, 100 C
     - 2.395 us
     - 2.395 us
     - 599.08 mV
     - +2.21 mV
     - 32.3 min

The release of rst_n now sets the time at every corner. The bias runs and
the output common mode, held by the CMFB's reset, is within 11 mV of vcm
from the sample at 1.395 us (the seventh period) at every corner, before
rst_n is released at 2 us. The first sample after the release, at
2.395 us, is within 1 mV of the settled difference, and its CM is within
4 mV of vcm.
A release earlier than 1.2 us after the start of the ramp was not simulated.

The three corners ran at once, beside the model records of ``make sweep``.

On the circuits of 762d312, before note 32, the first valid sample came at
2.395 us at every corner too, with settled outputs of 599.37, 599.38 and
599.26 mV and settled CM errors of -1.51, -2.43 and +3.08 mV at tt, ss and
ff. The earlier runs, with the start-up of note 29 not yet in place, follow.
On the circuits of bb3d33c (sixteen tail replicas, the wire loads of note
23, one refresh unit a side) the first valid sample came at 7.195, 9.995
and 8.195 us at tt, ss and ff, set by the bias start-up, with settled CM
errors of +2.67, -1.84 and +11.75 mV. On the circuits of 0e3302f, before the
wire loads, it came at 7.195, 9.995 and 7.995 us, with settled CM errors of
+2.49, -1.82 and +11.42 mV. At commit 66b27e4 with the circuits of 96bb7f6
(before the resized track switches and the bias replicas) and a 0.2 ns step
cap, it came at 7.595, 9.995 and 6.595 us, with settled CM errors of -0.56,
-4.11 and +7.03 mV.
