.. ===========================================================================
.. design_review.rst    review findings against the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed against the specification before design work, by
working concrete cases through it by hand. The table below gives each
finding with its failing case, its severity, the fix that was built and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In hold the summing nodes, the joined bottom plates and cmc see only
       capacitors and gates, so ``.op`` puts the outputs on the rails (the
       mid trim code alone gives 0.62 V across them) and margins would be
       taken on a railed amplifier.
     - Serious
     - The hold state (``benches/hold_state.spice``) adds bench-only,
       noiseless 10 GOhm paths across each Cf and from cmc to its settled
       level (cmc - Vocm = vbcm - vcm, the state that the refresh capacitors
       enforce). The operating point is printed, and no margin or hold noise
       is given unless both outputs are within 5 mV of vcm and every OTA
       transistor is saturated.
     - ``stability`` and ``noise`` benches; ``tests/railed_test.tcl``
       applies a deliberately railing patch to a copy and requires that no
       margin is printed.
   * - R2
     - The switched-capacitor CMFB starts with whatever charge ``.op``
       leaves. After 8 periods the output CM is still 150 mV off, and the
       warm-up would cost about 42 minutes of CPU per run.
     - Serious
     - A reset state: while reset is high, cmc is held at vbcm and both
       outputs at vcm. Every whole-circuit bench releases reset one period
       before its first judged sample, without ``uic``.
     - Row ``reset_cm`` (project's own) on the output CM error of the first
       held sample, ``function`` bench, every corner.
   * - R3
     - A 65 MHz GBW at 60 degrees of margin settles a full-scale step to
       0.5 mV in 96 ns with slewing, beyond the 80 ns limit.
     - Serious
     - GBW of 80 MHz or more at ss and 100 C, and 65 degrees by design.
     - Rows ``ota_gbw`` and ``ota_margin`` (``ota`` bench, ss at 100 C);
       ``settling`` row at 0 and 100 C.
   * - R4
     - The even part of a transmission gate's resistance does not cancel
       differentially. With 300 Ohm, 100 Ohm of spread and 1.4 pF on the
       mux node, HD3 is -60.4 dB at ss, 0 C and 0.9 V CM.
     - Serious
     - LVT switches, a curvature budget of 30 Ohm over each +-200 mV window
       at CMs of 0.3, 0.9 and 1.5 V, and 0.6 pF or less on the mux node.
     - Rows ``switch_resistance`` and ``switch_curvature`` (``sampler``
       bench, ss at 0 C); the model's SFDR at all three CMs (not built yet).
   * - R5
     - S_x and S_o sit at 0.9 V, where a standard nfet has about 40 mV of
       overdrive at ss and 0 C.
     - Serious
     - LVT devices, on-resistance of 200 Ohm or less from 0.1 to 1.7 V.
     - ``sampler`` bench at ss and 0 C (``rx_ohm``); ``function`` row at
       every corner.
   * - R6
     - A trim step of 0.5 mV +-20% reaches only +-12.6 mV, and a mirror
       from the constant-gm reference gives 0.38 mV at ss and 0 C.
     - Serious
     - Superseded by case T1 below.
     - See T1.
   * - R7
     - At exactly fs/2 a held sample sees only the in-phase part of the
       coupling: 100 fF reads -84 dB at 0 degrees and is really -55 dB.
     - Minor
     - Two runs, with the aggressor at 0 and 90 degrees to the sampling
       instant, combined as the root sum of squares.
     - ``crosstalk`` bench; ``tests/measure_test.tcl`` (quadrature sum).
   * - R8
     - The sampled noise was taken as kT/Cs, but the charge frozen when S_x
       opens has the variance kT(Cs+Cf+Cp), 91.5 uV at 100 C.
     - Minor
     - Shares of 92 uV sampled and 88 uV hold, 127 uV root sum of squares.
     - ``noise`` bench, which prints the sampled and hold shares.
   * - R9
     - 0.47 uA was the change of Ip - In for one code, not the LSB source.
     - Minor
     - Both are stated. The DAC now follows T1.
     - ``trimstep`` bench (``step_mv``).
   * - R10
     - The gain and linearity shares used the mid-swing OTA gain, but the
       gain falls to 56 dB at the ends.
     - Minor
     - Shares of 0.2% and 0.03% from the large-signal curve.
     - ``gain_error`` and ``linearity`` rows.
   * - R11
     - Cp = 0.25 pF gives beta = 0.308, below the stated floor.
     - Minor
     - beta of 0.30 or more.
     - ``gain_error`` row.
   * - R12
     - The default reltol allows about 1 mV of error on a 1.3 V node, wider
       than the 0.5 mV settling band.
     - Minor
     - ``reltol=1e-4`` in every simulation, and the CPU time measured with
       it.
     - ``[spice] options`` in ``signoff/rinth.toml``; CPU times in
       ``doc/cpu_time.rst``.
   * - T1
     - A unit current taken as a fixed fraction of the input pair's current
       gives a step proportional to Id/gm, which rises by about 1.37 from
       0 to 100 C. Sized for 0.55 mV at 27 C the ends reach 15.8 mV at
       0 C, and sized for 0.508 mV at 0 C the step is 0.69 mV at 100 C. The
       trim row reports only the residual, so neither version fails it.
     - Serious
     - The unit current is the difference current of a replica of one
       input-pair finger per side, at the pair's current density and
       unbalanced by a fixed fraction of vcm, so it is gm times a fixed
       voltage. trim_dac gains a vcm port.
     - Rows ``trim_step``, ``trim_range_low`` and ``trim_range_high``
       (``trimstep`` bench) at every corner and at 0 and 100 C.
   * - D1
     - Found in the first circuit: when S_sh closes, its pfet draws its
       channel charge from the floating bottom plates, more than S_in has
       left there. At 1.5 V input CM the plates fell 150 mV, the summing
       nodes 76 mV, the OTA tail lost 60 mV of its 0.26 V, and the held
       output CM rose 13 to 35 mV above vcm, so the amplifier input CM
       followed the input CM after all.
     - Serious
     - A pfet dummy of S_sh on each plate, drain and source joined, driven
       by phi2, sized for the S_sh charge of a plate less the half that
       S_in leaves (64/0.5); phi2 driven at full size.
     - Row ``hold_cm`` (project's own): the worst output CM error of the
       eight held samples of the ``function`` bench, at input CMs of 0.3,
       0.9 and 1.5 V, every corner.
