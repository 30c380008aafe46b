.. ===========================================================================
.. crossings.rst    block benches at the crossed corners
.. ===========================================================================

Crossed corners
===============

1. Corners
----------

Each block's shortest bench was run once at four corners that the
specification's ranges allow but that the three sign-off corners do not
visit. The run is ``make crossings``, which calls ``signoff sim`` on
``crossings/crossings.toml`` (outside ``signoff/``, so CI does not run it).
The OTA and CMFB are the extracted layouts, every other block is its
schematic. The following table gives the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.71 V
     - 100 C
     - high
   * - ff_cold_low
     - ff
     - 1.71 V
     - 0 C
     - low
   * - ss_passive_low
     - ss
     - 1.71 V
     - 0 C
     - low
   * - ff_passive_high
     - ff
     - 1.89 V
     - 100 C
     - high

2. Results
----------

The following table gives the figures of the run, with the row or budget
that each is held to. The control logic and the clock driver have no bench
of their own, so the whole-circuit ``function`` bench stands for them.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_low
     - ff_passive_high
   * - ``sampler``, largest switch resistance
     - 200 Ohm
     - 157.9
     - 105.3
     - 190.5
     - 90.0
   * - ``sampler``, S_x and S_o at 0.9 V
     - 200 Ohm
     - 119.2
     - 71.5
     - 150.1
     - 62.4
   * - ``isolation``, off T-switch at 2.5 MHz
     - -80 dB
     - -124.9
     - -124.8
     - -126.0
     - -117.8
   * - ``track``, HD3 at 0.9 V CM
     - -65 dB
     - **-60.5**
     - **-64.8**
     - -69.9
     - -104.8
   * - ``track``, HD2 at 0.9 V CM
     - -65 dB
     - -109.3
     - -119.2
     - -105.5
     - -115.9
   * - ``ota``, unity-gain frequency
     - 80 MHz
     - 82.9
     - 136.3
     - 142.0
     - 80.9
   * - ``ota``, phase margin
     - 65 deg
     - 79.8
     - 76.6
     - 77.0
     - 79.6
   * - ``trimstep``, step
     - 0.5115 to 0.5885 mV
     - 0.565
     - 0.538
     - 0.538
     - 0.572
   * - ``trimstep``, reach to code 0 and 63
     - 16 mV
     - 18.15, 18.09
     - 17.43, 17.40
     - 17.29, 17.24
     - 18.50, 18.47
   * - ``startup``, 1 us ramp
     - 10 us
     - 7.20
     - 6.86
     - 8.26
     - 4.92
   * - ``cmfb``, sensed CM error
     - +-2 mV
     - -1.24
     - -0.93
     - -1.60
     - -0.48
   * - ``function``, held error
     - 16 mV
     - 1.97
     - 0.57
     - 1.39
     - 0.67
   * - ``function``, first-sample CM error
     - 10 mV
     - 0.60
     - 6.02
     - 5.28
     - 7.21
   * - ``function``, worst CM error
     - 15 mV
     - 2.28
     - 6.02
     - 6.31
     - 7.21

Every block works at every crossing. With the first track-path sizes the
track distortion missed its -65 dB budget at ss_hot (-60.5 dB) and
ff_cold_low (-64.8 dB), both at 0.9 V CM and the only CM that the crossing
run visits. The nfet-heavy switches lose overdrive at 1.71 V when hot, and
the slow LVT pfets then carry the top of the window. The sampler's
curvature, a budget of the plan and not a row at these corners, was 70 and
81 Ohm at ss_hot and ff_cold_low (note 15 of the design notes).

After the resize of note 18 of the design notes, the ``track`` bench alone
was run again at the four crossings (``signoff sim crossings/crossings.toml
track``, schematic). The following table gives its figures at 0.9 V CM,
which all meet the budget. The other benches of the table above were not
run again with the new sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_hot
     - ff_cold_low
     - ss_passive_low
     - ff_passive_high
   * - ``track``, HD3 at 0.9 V CM
     - -65 dB
     - -65.42
     - -67.97
     - -69.37
     - -94.78
   * - ``track``, HD2 at 0.9 V CM
     - -65 dB
     - -110.8
     - -120.3
     - -107.0
     - -115.8

3. Run on the circuits of 762d312
---------------------------------

The whole set was run again once the bias start-up (note 29 of the design
notes) and the CMFB changes of note 30 were in, on the circuits of commit
762d312 (``signoff sim crossings/crossings.toml`` with ``-j 3``, the same
benches as ``make crossings``), with the bootstrapped track path of notes 24
to 28. The OTA and CMFB are extracted and merged, every other block is its
schematic. The following table gives its figures, in the layout of the
table of section 2.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_low
     - ff_passive_high
   * - ``sampler``, largest switch resistance
     - 200 Ohm
     - 53.5
     - 32.4
     - 43.8
     - 34.4
   * - ``sampler``, S_x and S_o at 0.9 V
     - 200 Ohm
     - 119.2
     - 71.5
     - 150.1
     - 62.4
   * - ``isolation``, off T-switch at 2.5 MHz
     - -80 dB
     - -139.8
     - -143.8
     - no figure (see below)
     - -135.3
   * - ``track``, largest of HD2 to HD7 at 0.9 V CM
     - -65 dB
     - -115.2 (HD3)
     - -118.7 (HD2)
     - -114.2 (HD3)
     - -112.7 (HD3)
   * - ``ota``, unity-gain frequency
     - 80 MHz
     - 82.2
     - 132.7
     - 141.9
     - **77.5**
   * - ``ota``, phase margin
     - 65 deg
     - 81.7
     - 78.1
     - 79.1
     - 80.6
   * - ``trimstep``, step
     - 0.5115 to 0.5885 mV
     - 0.565
     - 0.538
     - 0.538
     - 0.572
   * - ``trimstep``, reach to code 0 and 63
     - 16 mV
     - 18.15, 18.09
     - 17.43, 17.40
     - 17.29, 17.24
     - 18.50, 18.47
   * - ``startup``, 1 us ramp
     - 10 us (5 us budget)
     - 0.73
     - 0
     - 0.42
     - 0.31
   * - ``cmfb``, sensed CM error
     - +-2 mV
     - -1.14
     - -1.04
     - -1.49
     - -0.93
   * - ``function``, held error
     - 16 mV
     - 2.04
     - 1.01
     - 1.20
     - 0.78
   * - ``function``, first-sample CM error
     - 10 mV
     - 0.33
     - 2.62
     - 2.41
     - 3.15
   * - ``function``, worst CM error
     - 15 mV
     - 1.31
     - 2.62
     - 2.68
     - 3.15
   * - ``settling``, full-scale step to 0.5 mV
     - 80 ns
     - 48.9
     - not run
     - not run
     - 51.3

Two items miss, and both are listed here rather than mended.

The OTA's unity-gain frequency reads 77.5 MHz at ff_passive_high, against
the 80 MHz budget that the plan sets at ss and 100 C (80.9 MHz in the run
of section 2). The high-resistor corner lowers the constant-gm current and
the high-capacitor corner raises the load, and the four refresh units a
side of the CMFB now load the outputs in hold. The settling that the budget
serves was run at that crossing and at ss_hot (``signoff sim
crossings/crossings.toml settling --corner ff_passive_high,ss_hot``, a bench
added to the crossed-corner configuration for this purpose): 51.3 and
48.9 ns against the 80 ns row, so the settling row keeps its margin there.

The ``isolation`` deck at ss_passive_low gave no figure. Its operating point
failed gmin and source stepping, and the transient operating point that
ngspice fell back to had not finished after the 30-minute limit. The deck
holds only the multiplexer switches and the sampler, whose netlists changed
only in comments between 70dff09 and 762d312, so the failure belongs to the
deck on the bootstrapped path at that crossing and not to this run's
changes. The
bootstrap capacitors are open at DC in that deck. It stays listed until the
deck starts from a converged state at every crossing.
