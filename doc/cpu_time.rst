.. ===========================================================================
.. cpu_time.rst    simulation time of the benches
.. ===========================================================================

CPU time
========

1. Whole-circuit transient
--------------------------

Every simulation runs with ``reltol=1e-4``. The ``function`` bench, 1.8 us of
whole-circuit transient with the control logic as kit cells, took 97.6 s of
user CPU at tt on this machine (``signoff sim signoff/rinth.toml function
--corner tt``, schematic), which is about 54 s for each microsecond. This is
above the 40 s per microsecond that the plan allows, so the full run takes
longer than planned.

2. Sign-off run
---------------

The following table gives the wall time of ``signoff run
signoff/rinth.toml`` on 8 cores, as the tool reports it.

.. list-table::
   :header-rows: 1

   * - Run
     - Spec check
     - Faults
     - Whole CI
   * - First schematic run
     - 946 s
     - 44 s
     - CI_TIME
