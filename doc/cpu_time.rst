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
   * - README and CPU-time notes only (ea9d5eb), clean-clone CI, SIGNOFF PASS on all three, same figures; misses the 30-minute aim
     - 2106 s
     - 106 s
     - 2216 s
   * - The same benches (1becd7e), ``signoff run signoff/rinth.toml`` alone, with other simulations on the machine for about a tenth of the time
     - 2056 s
     - 136 s
     - not run
   * - Steps capped at 1 ns, trim check in one run (0a4762d), clean-clone CI, SIGNOFF PASS on all three
     - 1164 s
     - 64 s
     - 1230 s
   * - hold_cm_mismatch at every corner (30 samples in place of 10), sixteen tail replicas (0e3302f), clean-clone CI beside the three power-up runs, SIGNOFF PASS on all three
     - 1896 s
     - 67 s
     - 1966 s
   * - KLU in the whole-circuit transient decks and the trim search (60a0995), clean-clone CI, SIGNOFF PASS on all three
     - 1075 s
     - 59 s
     - 1137 s
   * - Datasheet figures only (41b7230), clean-clone CI, SIGNOFF PASS on all three, the same figures as 60a0995
     - 972 s
     - 58 s
     - 1032 s
   * - Estimated wire loads on the phase, enable, code, reset and bias nets (ee44edc), clean-clone CI, SIGNOFF PASS on all three
     - 1277 s
     - 72 s
     - 1351 s
   * - Bootstrapped track path, device-voltage bench, model of the boosted gates (70dff09), clean-clone CI, rinth SIGNOFF FAIL: the one-sided S_in fault gave no SFDR at ss (switch conductance not positive), three rows pending; ota and cmfb SIGNOFF PASS; misses the 30-minute aim
     - 1510 s
     - 364 s
     - 1879 s
   * - Off switch read as 1 GOhm in the model path (e174294), clean-clone CI, rinth SIGNOFF FAIL: the same fault's model run at ss stopped on a failed ngspice deck of the hold bench, three rows pending; ota and cmfb SIGNOFF PASS; misses the 30-minute aim
     - 1581 s
     - 507 s
     - 2092 s
   * - Model bench robust under the one-sided S_in fault and faster (180cead), clean-clone CI, rinth SIGNOFF OPEN (three rows pending, every fault caught); ota and cmfb SIGNOFF PASS; misses the 30-minute aim by 39 s
     - 1587 s
     - 247 s
     - 1839 s
   * - Bench list longest run first (9e31c43), clean-clone CI, the same verdicts and figures; the runs started in the same order (section 8)
     - 1554 s
     - 239 s
     - 1797 s
   * - Own rows begin with the device-voltage and track rows (15ce05e), clean-clone CI, the same verdicts and figures; misses the 30-minute aim by 24 s (the runs added up to 12448 s, against 11231 s in the run of 9e31c43)
     - 1568 s
     - 252 s
     - 1824 s
   * - Track deck capped at 0.5 ns in place of 0.2 ns (39c859c), clean-clone CI, the same verdicts
     - 1464 s
     - 216 s
     - 1684 s
   * - Review mends of comments and of ending the trim decks (cc61ff5), clean-clone CI, the same verdicts and every value of ``spec/values.csv`` the same as in the run of 39c859c
     - 1438 s
     - 215 s
     - 1659 s
   * - Tail mismatch of its 30 fingers, every sink finger on cmc, four refresh units a side, eight tail replicas, bias start-up injectors to vss (762d312), clean-clone CI with two simulations of another job beside it, rinth SIGNOFF OPEN (two rows pending, every fault caught), ota and cmfb SIGNOFF PASS; misses the 30-minute aim by 46 s under that load
     - 1604 s
     - 237 s
     - 1846 s
   * - Supply-ripple and supply-share benches (no rows), crossed-corner and power-up records, documents (d65ce5a), clean-clone CI with nothing else on the machine, the same verdicts and every value of ``spec/values.csv`` the same as in the run of 762d312
     - 1464 s
     - 243 s
     - 1710 s
   * - CMFB bench with all eight sink gates on cmc, comments (e5d8043), clean-clone CI with nothing else on the machine, the same verdicts; ``spec/values.csv`` of rinth the same as in the run of 762d312, the CMFB row at -1.47 mV
     - 1405 s
     - 222 s
     - 1631 s
   * - Rows at 1.71 V and 100 C, output branch of design note 32, every mismatch row at every corner (working tree of de3ee8d before it was committed, a clean copy), nothing else on the machine, rinth SIGNOFF OPEN (two rows pending, every fault caught), ota and cmfb SIGNOFF PASS; misses the 30-minute aim by 119 s
     - 1710 s
     - 205 s
     - 1919 s
   * - The same with hold_cm_mismatch at ff alone (de3ee8d), clean-clone CI with nothing else on the machine, the same verdicts; runs of the same decks took 1.19 times as long as in the run above (median); misses the aim by 130 s
     - 1729 s
     - 196 s
     - 1930 s
   * - gain_mismatch and the trim reach at ss alone, documents and records (2910769), clean-clone CI with nothing else on the machine, the same verdicts and every value of ``spec/values.csv`` the same as in the run of de3ee8d at the corners both ran; runs of the same decks took 1.28 times as long as in the first run of this group (median); misses the aim by 176 s
     - 1743 s
     - 228 s
     - 1976 s

3. Where the time goes
----------------------

In the run of 1becd7e above, the runs of each bench added up to 16375 s of
wall time on 8 cores (each run's time from the creation of its folder to its
last write), which is 8 times the 2056 s of the spec check: the run is bound
by the sum of its simulations, not by one long run. The trim search took
4844 s (30 runs), linearity 2761 s (9), the 10 mismatch samples of the
function bench 2468 s, the 30 mismatch samples of the gain bench 1896 s,
crosstalk 1081 s (3), settling 777 s (6) and the nominal function runs 729 s
(3); everything else took under 500 s a bench. In a function run by hand
(ngspice's ``rusage all``), reading the netlist and the models took about
7 s, and of the transient about three quarters went to evaluating the
transistor models and about a tenth to factorising the matrix.

4. Step cap and trim check
--------------------------

With ``tran 0.2n`` and no maximum step, ngspice caps every step at 0.2 ns, so
a 1.8 us run takes at least 9000 steps even where nothing moves. The
function, gain, linearity, crosstalk and power decks now cap the step at
1 ns (``tran 0.2n STOP 0 1n``), and the time-step control of ngspice, with
``reltol=1e-4``, still shortens the steps at every clock edge. The trim check
now holds its three common modes in one 800 ns run, the shorted input
stepping from 0.3 V to 0.9 V and 1.5 V just after the holds that end at 396
and 596 ns, in place of three 400 ns runs from reset; its two search runs
are unchanged. The settling deck keeps its 0.5 ns cap, which sets the
resolution of its band search, and the track deck its 0.2 ns cap.

The following table compares the figures at tt of ``signoff sim
signoff/rinth.toml BENCH --corner tt`` with the 1 ns cap (extracted OTA and
CMFB, every other block from its schematic) against the same runs of the
sign-off run of 1becd7e with the 0.2 ns cap. The trim rows are mismatch
samples 1 and 2 (``--samples 2``).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 0.2 ns cap
     - 1 ns cap
   * - function error_mv
     - 0.6586
     - 0.6511
   * - function cm_error_mv
     - 1.4481
     - 1.4177
   * - function cm_worst_mv
     - 2.0331
     - 2.0307
   * - gain error_pct
     - -0.014429
     - -0.014414
   * - linearity error_pct at 0.3, 0.9 and 1.5 V CM
     - 0.00244, 0.00469, 0.00281
     - 0.00275, 0.00491, 0.00294
   * - crosstalk level_db (100 C)
     - -88.43
     - -88.43
   * - power total_mw
     - 1.36131
     - 1.36133
   * - trim offset_mv, samples 1 and 2
     - -0.2383, -0.1811
     - -0.2383, -0.1814
   * - trim untrimmed_mv and code, samples 1 and 2
     - -2.9000 (27), -0.1790 (32)
     - -2.8999 (27), -0.1788 (32)

At tt the held differential values moved by under 10 uV and the output
common mode by under 40 uV.

In the clean-clone CI run of 0a4762d the runs of the spec check added up to
9253 s on 8 cores, against 16375 s before: trim 2357 s (was 4844 s),
linearity 1459 s (2761 s), the function samples 1023 s (2468 s), the gain
samples 998 s (1896 s), crosstalk 490 s (1081 s) and power 130 s (271 s).
Settling, whose deck was not changed, took 730 s (777 s). Compared value by
value with the run of 1becd7e (``spec/values.csv`` of both), over every
corner, temperature, CM and sample, the largest changes were 7.5 uV in the
held error (function, tt), 1.4 uV in the trimmed offset (ff, sample 3),
0.0008 % in gain error (ff) and 0.0014 % in a mismatch sample (ff, sample 2),
0.0008 % in model_gain (ff), 0.0006 % of the span in linearity (ff, 0.3 V CM),
and 49 uV in the output common mode (hold_cm_mismatch, tt, sample 3). These are
against limits of 16 mV, 1 mV, 0.5 %, 0.05 %, 0.05 % and 15 mV. The rows
not named here gave the same values to the digits printed.

5. Solver
---------

ngspice 45 uses Sparse 1.3 unless told otherwise. The whole-circuit
transient decks (function, gain, linearity, settling, crosstalk, power) and
the trim search's deck now set ``.option klu``. The noise and stability
benches keep the default, because KLU breaks ``.noise``. The following table
gives the function bench at each corner (``signoff sim signoff/rinth.toml
function --corner tt,ss,ff --samples 0 -j 3``, circuits of 0e3302f, both
solvers' runs at once on the machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sparse: wall time, error_mv, cm_worst_mv
     - KLU: wall time, error_mv, cm_worst_mv
   * - tt
     - 84 s, 0.6495, 2.0389
     - 57 s, 0.6495, 2.0413
   * - ss
     - 84 s, 0.9306, 5.2453
     - 60 s, 0.9298, 5.2449
   * - ff
     - 73 s, 1.1597, 10.862
     - 51 s, 1.1600, 10.865

With KLU at tt (``signoff sim`` of gain, linearity, settling, crosstalk,
power and trim with 2 samples), the gain error read -0.013993 % against
-0.014129 % with Sparse in the clean-clone CI run of 0e3302f, linearity
0.0024805, 0.0048594 and 0.0029531 % against 0.0024805, 0.0048125 and
0.0029531 %, settling 49.54 and 41.41 ns, crosstalk -88.42 dB against
-88.43 dB, power 1.5141 mW, and the trimmed offsets of samples 1 and 2
-0.2615 and +0.2547 mV, the same as with Sparse.

In the clean-clone CI run of 60a0995, with KLU and 30 function samples in
place of 10, the runs of the spec check added up to 8537 s: trim 2199 s,
the 30 function samples 1871 s, linearity 917 s, settling 684 s, the gain
samples 599 s, the nominal function runs 489 s and crosstalk 402 s.

6. Merged fingers of the drawn blocks
-------------------------------------

Magic extracts one transistor per finger. ``make layout`` therefore takes
the capacitance-only extraction of ``signoff extract`` (the sign-off's own
Magic run, with the schematic's net names) and merges the fingers of each
schematic device into one device of the schematic's width, finger count
and ``m`` (``scripts/merge_fingers.tcl``), keeping every extracted
capacitance and the summed junction areas and perimeters of each net. The
OTA's 136 extracted transistors become its 17 devices and 12 shorted
dummies. The dummies are kept because Magic can give one of them the
diffusion area of a whole net (132 um2 of the tail). The CMFB has one
finger for each device and keeps its 24 transistors. Every bench of
``signoff/rinth.toml``, ``signoff/ota.toml`` and ``signoff/cmfb.toml`` now
simulates these netlists (``extracted`` in each block's ``[[cell]]``).

The function bench at tt was run on the split fingers and then on the
merged ones, back to back on the circuits of commit c411deb, with
``signoff sim signoff/rinth.toml function --corner tt --samples 0 -j 1``. The deck of each run was then rerun by hand three times,
split and merged in turn, under ``/usr/bin/time`` with ngspice's ``rusage
all``, on a machine that other simulations shared at a load of about 4 on 8
cores. The following table compares the two, with the OTA and CMFB
extracted and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Fingers split
     - Fingers merged
   * - function error_mv
     - 0.6012
     - 0.6013
   * - function cm_error_mv
     - 0.848222
     - 0.865268
   * - function cm_worst_mv
     - 2.2551
     - 2.26218
   * - Newton iterations of the transient
     - 20039
     - 20620
   * - Accepted time points
     - 4554
     - 4633
   * - User CPU of the three runs by hand
     - 41.40, 36.14, 64.60 s
     - 35.03, 48.29, 40.59 s
   * - Lowest user CPU for each iteration
     - 1.80 ms
     - 1.70 ms

The held differential values moved by at most 1 uV and the output common
mode by at most 17 uV. Repeated runs of one deck spread from 36 to 65 s,
far more than the change, so the timing says only that the merge saves
about 5 % for each iteration and takes 3 % more iterations. The OTA's
fingers are a small part of the whole circuit. The large saving is
expected once the five undrawn blocks, with 1,674 fingers, are extracted
and merged in the same way.

7. Model bench
--------------

The model bench grew with the bootstrapped path (boost transient of 37
levels, two periods each; a conductance-slope pass of three AC drives a
level), and in the clean-clone CI of e174294 the planted one-sided S_in
fault spent 7.7 minutes at ss in the hold decks before it stopped (below).
Four changes, each run with ``signoff sim signoff/rinth.toml model --corner
tt`` on the schematic path, the machine otherwise idle:

- The boost run holds each level for one period after one lead period at
  0 V. Read in the first period of each level, the boosts of a two-period
  run were within 1 mV of those read in its second one (ss, levels 0.2 to
  1.8 V, on the copy with the planted S_in fault, all four boosts; 9 mV at
  the first level, which the lead period now covers). Boost transient at
  tt: 51 s; with two periods a level it took 105 to 113 s at ss on that
  copy, and it was not timed at tt.
- The conductance slope takes one AC drive on the mux node a level in place
  of three, since the input and plate currents of that drive are the two
  switch conductances (tests in ``tests/model_test.tcl``).
- The hold and sampling decks, which need nothing of the path tables, run in
  a process of their own beside them (``model/model_hold_run.tcl``).
- The track deck uses KLU: 116 s of CPU for its three CMs at tt against
  138 s with Sparse 1.3, the same harmonics to the 0.1 dB printed (track
  bench, tt). KLU in the boost, path and sampling decks of the model made
  the path pass 63 s against 25 s, so they keep Sparse.

.. list-table::
   :header-rows: 1

   * - Model bench at tt
     - Before (e174294's scripts)
     - After
   * - Wall time
     - 2 min 42 s
     - 1 min 48 s
   * - Figures
     - sfdr 88.93 dB, model_gain 0.00328 %, model_track_hd3 2.299 dB, model_track_hd_max 3.322 dB
     - the same; model.par identical

The "before" column is already the run with one boost period a level and
a deck of its own for each trim code (design note 28); the model bench of
e174294 was not timed alone.

8. Order of the runs
--------------------

In the clean-clone CI run of 180cead (spec check 1587 s, faults 247 s, whole
CI 1839 s) the runs of the spec check added up to 11536 s on 8 cores, so
about 1442 s if the cores had been kept busy to the end. The last bench to
start, the device voltages, was one run of 167 s that started at 1417 s and
ended the check at 1583 s, alone on the machine for most of that time.

A first change listed the ``[[bench]]`` entries longest single run first.
The clean-clone CI run of 9e31c43 started the benches in exactly the same
order as before (spec check 1554 s, faults 239 s, whole CI 1797 s; device
voltages again last, from 1376 to 1551 s): ``signoff run`` queues each bench
where a ``[[spec]]`` row first uses it, the locked rows first, and then the
own rows in their order. That change was taken back. The own rows now begin
with the device-voltage row and the track rows, and end with the trim rows,
whose 66 trimstep runs of about 6 s fill the cores at the end. No row and no
run changed. In the clean-clone CI run of 15ce05e the device voltages ran
from 986 to 1159 s and the check ended at 1564 s with its runs adding up to
12448 s, 1556 s on 8 cores: the cores were busy to the end, and the same
work took 11 % more CPU than in the run of 9e31c43, so the check is now
bound by its total CPU alone.

The track deck then took its step cap from 0.2 to 0.5 ns (2.1 ns between
its samples). Its six runs at tt and ss took 100 s of CPU against about
235 s, with the largest harmonic at 0.3 V CM the same to 0.04 dB (-99.59
against -99.55 dB at tt, -98.39 against -98.38 dB at ss) and the harmonics
of -113 to -120 dB at 0.9 and 1.5 V CM within 0.4 dB (``signoff sim
signoff/rinth.toml track --corner tt,ss``). The model bench runs the same
deck at each CM, so its copies and those of the planted S_in fault gain as
much.

Run time of each bench in the run of 180cead (from the creation of each
run's folder to its last write, summed over its runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum
   * - function
     - 33
     - 2993 s
   * - trim
     - 30
     - 2589 s
   * - linearity
     - 9
     - 1157 s
   * - gain
     - 33
     - 943 s
   * - model
     - 3
     - 688 s
   * - settling
     - 6
     - 680 s
   * - crosstalk
     - 3
     - 667 s
   * - trimstep
     - 66
     - 411 s
   * - track
     - 9
     - 312 s
   * - startup
     - 12
     - 277 s
   * - power
     - 1
     - 224 s
   * - stability
     - 6
     - 192 s
   * - devices
     - 1
     - 167 s
   * - every other bench
     - 14
     - 236 s

In the faults group the one-sided S_in fault, which runs the model bench at
the three corners, took 246 s, the oversized Cf 107 s and the decode slip
41 s, side by side.

9. Rows at low supply and high temperature
------------------------------------------

The locked rows of gain error and linearity at 1.71 V and 100 C add 3 gain
runs and 9 linearity runs at each sign-off, and the ``headroom`` bench 12
runs of about 7 s. In a clean copy of the working tree of de3ee8d, before
the held output CM under mismatch was reduced to its worst corner, CI took
1919 s (spec check 1710 s, faults 205 s): the linearity runs added up to
3124 s, the function runs 3472 s and the trim search 2558 s, and the cores
were busy to the end. The clean-clone CI run of de3ee8d, with that row at
ff alone, took 1930 s (spec check 1729 s, faults 196 s), and its runs added
up to 13757 s against 13602 s with 20 function runs fewer. Its linearity
runs took 206 s each against 174 s, because the machine itself had slowed: one linearity deck
(ff, 1.71 V, 100 C, 1.5 V CM), run alone with nothing else on the machine,
took 91 to 112 s in the afternoon and 158 s during that run's evening.

The own mismatch rows of the gain error and the trim reach now also run at
their worst corner alone (ss for both), which takes 20 gain runs and 40
trimstep runs out of CI. ``make mismatch`` runs the three rows at every
corner (``doc/mismatch.rst``). The clean-clone CI run of 2910769 took
1976 s, with its runs adding up to 13770 s. The 95 runs that it shares with
the first run of this section, the same decks on the same circuits, took a
median of 1.28 times as long, and a gain deck (tt) run alone took 31.6 s
shortly before it and 42.0 s after it. Scaled by that ratio, its runs add up
to 10800 s against 13602 s, a fifth less work than the first run, which
finished in 1919 s; the same work at the speed of that run would take about
1550 s. No run of this section was made with the machine at the speed of
the afternoon's runs, so the record misses the 30-minute aim.
