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
   * - D2
     - Found in the whole circuit with the drawn core: the output CM under
       mismatch was judged at tt only, and at ss one of 10 samples held
       15.35 mV from vcm against the 15 mV budget (design note 22).
     - Moderate
     - Sixteen copies of the vbtail replica branch in the bias, each its own
       instance, in place of eight (80 uA more); the whole-circuit decks
       cap their steps at 1 ns and use KLU, so the CI run takes 10 samples
       at every corner.
     - Row ``hold_cm_mismatch`` (project's own), ``function`` bench, 10
       samples at tt, ss and ff.

2. Review of the whole circuit and of the layout plan
------------------------------------------------------

The whole circuit on transistors was reviewed once it met every row at tt,
ss and ff (cases V1 to V6), and sections 6 and 7 of the plan were reviewed
against that circuit with short decks on copies of its blocks (cases L1 to
L7). The table below gives each finding, its severity, the fix and the run
or test that covers it. Figures are schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With 10 mismatch samples at ss and 0 C the trim reach was 15.56 to
       17.78 mV, and 3 samples stayed under 16 mV. The LSB spread by 3.3 %
       (sigma), from the one-finger replica pair, the replica tail against
       the vbdac diode and the small mirror tap.
     - Serious
     - Replica of four input-pair fingers a side (common-centroid quad),
       replica tail and vbdac diode at L = 4 um, difference mirror of 64
       units with a 12-unit tap, sink diode of 31 units. Reach 16.62 mV or
       more in every sample at every corner, 0 and 100 C.
     - Rows ``trim_range_low`` and ``trim_range_high`` with 10 samples at
       tt, ss and ff, 0 and 100 C; ``trim_step`` keeps its window.
   * - V2
     - The crosstalk row read -142.5 dB because the schematic held no
       capacitance between channel input routes or from a route to the mux
       node, so it measured only the T-switch.
     - Serious
     - The top netlist carries estimated coupling, typed out by
       ``scripts/route_coupling.tcl`` with its basis: 6 fF between
       neighbouring input routes, 0.8 and 0.3 fF from each route to the
       mux buses, 0.1 and 0.05 fF to the bottom plates. The row reads
       -88.4 dB at ff and 100 C with the path in place.
     - ``crosstalk`` row at every corner, 100 C.
   * - V3
     - The track path distorted at 2.3 MHz: HD3 of -54.5 dB at ss, 0 C and
       0.9 V CM and -53.6 dB at tt, from the turn-on of the on-path LVT
       pfet channel charge driven from the 1 kOhm source, which the DC
       resistance rows cannot see.
     - Serious
     - ``track`` bench (continuous track, 1024 samples over 5 cycles after
       one cycle of start-up, FFT in ``scripts/spectrum.tcl``). The mux and
       sampling switches are nfet-heavy: LVT nfets of 120/0.15, pfets of
       60/0.35 and 100/0.5. Worst HD3 -66.4 dB (ff, 0.3 V CM), worst HD2
       -105.3 dB. One recorded attempt.
     - Rows ``track_hd2`` and ``track_hd3`` (project's own, -65 dB) at
       every corner and CMs of 0.3, 0.9 and 1.5 V; ``tests/spectrum_test.tcl``.
   * - V4
     - The linearity bench climbed its 17 levels in order, so a memory or
       hysteresis error read as a smooth bow that the end-point line
       partly absorbs.
     - Minor
     - Slot k carries level 7k mod 17, so consecutive samples jump across
       the range. 0.0027 % at tt and 0.9 V CM with the new order.
     - ``linearity`` row at every corner and CM.
   * - V5
     - The decks named the kit's absolute path in ``.lib`` and
       ``.include`` lines, which signoff drops and which break with another
       ``PDK_ROOT``.
     - Minor
     - No deck or netlist names a path of the kit. Decks get their models
       and cells from ``signoff sim``.
     - Every bench of ``signoff/*.toml``.
   * - V6
     - The stability bench broke the loop at the OTA gates, which was
       thought to remove the gate capacitance from the broken side and
       overstate the feedback factor.
     - Minor
     - The differential loop is now broken at the OTA outputs, where each
       side keeps its load. The margins did not move (78.94 and 79.79
       degrees at tt, 0 and 100 C, by both breaks), because the break
       injects a voltage and a current and combines them, which is exact
       for any loading at a one-node break. The finding holds for a
       voltage injection alone.
     - ``stability_dm`` and ``stability_cm`` rows.
   * - L1
     - The track path distorts far more than R_on(V) predicts, and a model
       with R_on(V) alone would hide it.
     - Serious
     - Circuit part as V3, with the sizes of note 18 of the design notes.
       The model takes R(V) of both switches, C(V) of the input, mux and
       plate nodes and the leakage into each, per side, from an AC run of
       the held path at 37 levels (``benches/model_path.spice``). Its bench
       runs the transistor ``track`` deck at the same corner and compares
       the track HD3 at CMs of 0.3, 0.9 and 1.5 V: within 2.2 dB at every
       corner (model bench, schematic path). It also showed an HD5 of
       -60.2 dB at ss and 0.9 V that the track rows did not judge, which
       the resize of note 18 took to -63.6 dB.
     - Rows ``track_hd2`` and ``track_hd3``; row ``model_track_hd3``
       (project's own, 3 dB) and row ``sfdr`` of the ``model`` bench at
       every corner; ``tests/model_test.tcl``.
   * - L2
     - A model with one R_on(V) curve cannot see a one-sided slip of S_in,
       and a symmetric slip leaves SFDR above 62 dB.
     - Serious
     - The model's path tables are per side. The second circuit fault,
       ``tests/faults/s_in_unboosted_p.patch``, puts the gate of the
       positive side's S_in on phi1 instead of its bootstrapped gate node.
       The model bench then gives an SFDR of 27.5 dB at tt and 28.95 dB at
       ss (model bench on a patched copy, schematic path); at ss it gave no
       value until the trim operating points of the hold decks were made
       robust (design note 28). It replaced a fault that drew the
       positive S_in at a quarter of its width, which read 51.1 dB at ss
       on the path with pfets; a bootstrapped S_in of a quarter width is
       still about 100 Ohm, and that slip was not run on the new path.
     - ``[[fault]]`` ``s_in_unboosted_p`` of ``signoff/rinth.toml``, aimed
       at ``spec:sfdr``.
   * - L3
     - The MIM generator has its bottom plate on met3 and reaches the top
       plate only through met4. Hanging cmc on the met3 plates reverses the
       plate order that LVS takes.
     - Serious
     - In ``layout/cmfb.tcl`` the top plates (cmc, rb_p, rb_n) drop on
       met4 and the bottom plates (out_p, out_n, ra_p, ra_n) on met3, with
       no other met3 near the plates.
     - LVS of ``signoff/cmfb.toml``.
   * - L4
     - A swapped-gate layout fault is one of the general faults that
       signoff already runs, so it tests nothing of this layout.
     - Serious
     - ``tests/faults/phi2_by_cmc.patch`` runs phi2 on met1 to the free
       track above cmc and 10 um along it, about 0.97 fF, with DRC and LVS
       still clean. It moves the CMFB row to -2.4 to -4.0 mV (extracted,
       CI run of 96bb7f6), which fails at every corner and temperature.
     - ``[[fault]]`` ``phi2_by_cmc`` of ``signoff/cmfb.toml``, built by
       ``make layout``.
   * - L5
     - The OTA cannot be judged alone without its bias, and ideal bias
       sources would drop the constant-gm tracking behind the bandwidth.
     - Minor
     - ``benches/ota.sp`` includes the bias block, the trim DAC and the
       CMFB as schematics, as bench fixtures, around the extracted OTA.
       Listed as cells with no layout, they held the row to the schematic
       until they are drawn. The extraction replaces the 30 fF and 20 fF
       estimates: it gives 19.1 fF on each output and 54.7 fF on each
       folding node.
     - Row ``gbw`` of ``signoff/ota.toml``, extracted OTA, 100 C, every
       corner.
   * - L6
     - The CMFB row without the OTA's sink gates reads about 1.4 times the
       in-circuit error.
     - Minor
     - ``benches/cmfb.sp`` loads cmc with the eight 5/1 sink gates of the OTA, takes vbcm
       from the bias block, and judges 0.5 ns before the last fall of phi1
       of 40 periods.
     - Row ``cm_error`` of ``signoff/cmfb.toml``, extracted CMFB, every
       corner at 0 and 100 C.
   * - L7
     - A trim code registered on the falling edge of phi2 changes the DAC
       after the sample, so only an exact latency rule catches it.
     - Minor
     - The logic bench (``benches/logic_tb.sv`` around ``rtl/control.sv``
       and the model) checks as rules that select and code change exactly
       at the next rising edge of phi2, that the next held output comes
       from that channel with that code, and that reset gives code 32,
       every channel off and the CMFB reset. A code registered on the
       falling edge fails 843 of 2273 checks (``tests/logic_test.tcl``).
       The logic fault is the channel decode off by one, which fails 1760
       of 1981.
     - Row ``logic_bench``; ``[[fault]]`` ``decode_off_by_one`` of
       ``signoff/rinth.toml``; ``tests/logic_test.tcl``.

3. Review of the rest of the core and of the macro plan
--------------------------------------------------------

Section 8 of the plan (the rest of the core drawn, and the macro) was
reviewed against the specification, the plan and the landed project with
short decks on copies of its blocks (cases M1 to M10). Figures are
schematic unless marked extracted. M1 and M2 are built; M3 to M10 are
open, each to be built with the part of the plan that it concerns (the
drawing of the sampler and multiplexer switch, the macro and its flow),
and nothing covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The track path's largest harmonic was HD5 (-63.4 dB at ss and
       0.9 V CM, from the conductance hump where the nfets faded and the
       pfets took over above about 1 V), and the rows judged HD2 and HD3
       only, so the model's SFDR rested on a harmonic that nothing compared
       with the transistors.
     - Serious
     - The track bench prints HD2 to HD7 and the largest of them, held by
       row ``track_hd_max``. The multiplexer switch and the input switches
       are bootstrapped LVT nfets with no pfet left in the track path, every
       device on a boosted node is a 5 V device, and the shunting switch,
       which is off while the plates track, is a small CMOS switch (design
       notes 24 to 26). The model takes the boost, the gate follow and the
       conductance slope of each switch per level (note 27) and is compared
       with the transistors on the largest harmonic.
     - Rows ``track_hd2``, ``track_hd3``, ``track_hd_max``,
       ``model_track_hd3``, ``model_track_hd_max``, ``sfdr`` and
       ``track_device_voltage`` of ``signoff/rinth.toml``.
   * - M2
     - Magic extracts one device per finger, so simulating the drawn
       blocks as extracted would take the whole-circuit benches far past
       the CI budget.
     - Serious
     - ``make layout`` merges the fingers of each schematic device of the
       extracted netlist into one device of the schematic's size, keeping
       every extracted capacitance (``scripts/merge_fingers.tcl``), and
       every configuration simulates the merged netlists through
       ``extracted``. The function bench's CPU time before and after is in
       ``doc/cpu_time.rst`` section 6.
     - ``tests/merge_fingers_test.tcl``; rows ``gbw`` of
       ``signoff/ota.toml`` and ``cm_error`` of ``signoff/cmfb.toml`` on
       the merged netlists.
   * - M3
     - The macro's LVS cannot match, because the flow inserts port and
       clock buffers that the separately synthesised control netlist
       lacks.
     - Serious
     - Open. The control netlist is to come from the flow's final
       netlist, with the flow run in the build step before the layouts.
     - Not covered yet.
   * - M4
     - A macro judged on differential rows alone misses coupling into the
       common-mode loop: 1 fF from a phase line to cmc moves the CMFB row
       by 2 to 4 mV.
     - Serious
     - Open. The macro is also to hold the first-sample and worst held CM
       rows at ss and ff, with no clock or logic line beside cmc, vbp,
       vbtail, trim_p, trim_n or the summing nodes.
     - Not covered yet.
   * - M5
     - The sampler's charge-ratio row could not be measured as worded (a
       deck built as worded read 1.3e-11), and five of the six budgets of
       section 8 were below the landed figures.
     - Serious
     - Open. The ratio is to be measured in two switch states and said to
       check the capacitor ratio only; the budgets are to be restated
       against the landed circuit.
     - Not covered yet.
   * - M6
     - No locked corner files existed for the new configurations.
     - Minor
     - The locked corner files of the sampler, multiplexer switch, bias,
       trim DAC, clock driver and macro are copied into ``signoff/``.
     - ``signoff lock``.
   * - M7
     - The off isolation of one extracted switch (-120.5 dB) cannot reach
       -80 dB, so it cannot make a row.
     - Minor
     - Open. The switch's row is to be the track deck's largest harmonic
       with the extracted switch.
     - Not covered yet.
   * - M8
     - A skew row misses the delay difference between the phi1e and phi1
       chains (0.56 against 0.40 ns at ss).
     - Minor
     - Open. The row is to be the smallest gap between the phases at the
       switch gates.
     - Not covered yet.
   * - M9
     - A met5 grid over the MIM array adds about 100 fF to each summing
       node and couples supply noise into it.
     - Minor
     - Open. No metal is to run over the array or the summing nodes.
     - Not covered yet.
   * - M10
     - The flow's constraints load every output with 0.05 pF, while an
       enable drives about 0.7 pF of switch gates.
     - Minor
     - Open. The constraints are to carry the real loads.
     - Not covered yet.

4. Margins before drawing
-------------------------

Three figures (T1 to T3) met the specification by a thin margin before the
sampler and the multiplexer switch were to be drawn, and each would get
worse once its block is drawn. Each now has a target of its own and a row of
the project's that holds it in CI. Their figures are those of the
clean-clone CI run of 762d312, with the OTA and CMFB extracted and every
other block from its schematic. T4 missed where supply and temperature
cross in a way that the sign-off corners do not visit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bias reached 5 % of its final current 9.59 us after a 1 us
       supply ramp at ss and 0 C, against a 5 us budget for the wake-up of
       a power-down mode, because the start-up injectors fed nref and shut
       themselves off before the 20 pF vbp bypass was charged.
     - Serious
     - The injectors sink to vss, so the shut-off senses the core's own
       current (design note 29).
     - Row ``startup_budget`` (5 us at every corner, 0 and 100 C, 1 us and
       1 ms ramps) beside the specification's 10 us row.
   * - T2
     - The held output CM under mismatch read up to 16.25 mV (ss) against
       the 15 mV row, while the CM loop gain in hold was 23 to 28 dB.
     - Serious
     - The OTA tail draws the mismatch of its 30 fingers, every sink
       finger is on cmc, and the CMFB's refresh capacitors are four units a
       side (design note 30). The target is 10 mV in every sample.
     - Row ``hold_cm_mismatch``, now at 10 mV, 10 samples at tt, ss and ff.
   * - T3
     - The supply power at tt was 1.517 mW against a 1.5 mW budget, with
       sixteen tail replicas costing 160 uA.
     - Minor
     - Eight tail replicas and no vbn replica, which the CM fixes allowed
       (design note 30). The share of each block is printed by the
       ``supply`` bench and given in the datasheet.
     - Row ``power_budget`` (1.5 mW at tt) beside the specification's
       2 mW row.
   * - T4
     - At 1.71 V and 100 C the OTA's PMOS cascodes left saturation at
       1.3 V: linearity 0.135 %, gain error -0.50 % (ff).
     - Serious
     - Wider cascodes, re-centred biases (design note 32).
     - Rows ``linearity_low_supply_hot``, ``gain_error_low_supply_hot``,
       ``ota_headroom``.
