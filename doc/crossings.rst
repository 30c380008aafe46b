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

4. Run on the circuits of de3ee8d
---------------------------------

After the OTA's output branch was mended for low supply and high
temperature (note 32 of the design notes), the set was run again with a
fifth corner, ff_hot_low (ff transistors, 1.71 V, 100 C, resistors and
capacitors low), which is the specification's fast and hot at low supply,
and with the ``gain``, ``linearity`` and ``headroom`` benches, on the
circuits of de3ee8d (``make crossings`` on commit 8b2e073, whose circuits
are those of de3ee8d). In that run the OTA and CMFB were the sign-off
tool's own extraction with split fingers, and the ``headroom`` bench, which
names the OTA's devices, stopped on it. The configuration now takes the
merged extracted netlists of ``make layout``, as ``signoff/rinth.toml``
does, and the ``headroom``, ``linearity`` and ``settling`` benches were run
on them (``signoff sim crossings/crossings.toml`` with the bench named).
Every other block is its schematic. The linearity is the worst of the three
input CMs. The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - ``sampler``, largest switch resistance
     - 200 Ohm
     - 53.5
     - 32.4
     - 43.7
     - 43.8
     - 34.4
   * - ``sampler``, S_x and S_o at 0.9 V
     - 200 Ohm
     - 119.2
     - 71.5
     - 74.5
     - 150.1
     - 62.4
   * - ``isolation``, off T-switch at 2.5 MHz
     - -80 dB
     - -139.8
     - -143.8
     - -134.2
     - no figure (see below)
     - -135.3
   * - ``track``, largest of HD2 to HD7 at 0.9 V CM
     - -65 dB
     - -115.2 (HD3)
     - -118.7 (HD2)
     - -113.6 (HD3)
     - -114.2 (HD3)
     - -112.7 (HD3)
   * - ``ota``, unity-gain frequency
     - 80 MHz
     - 83.7
     - 134.8
     - 138.3
     - 143.4
     - **79.4**
   * - ``ota``, phase margin
     - 65 deg
     - 83.5
     - 80.4
     - 81.7
     - 81.7
     - 82.2
   * - ``trimstep``, step
     - 0.5115 to 0.5885 mV
     - 0.565
     - 0.538
     - 0.567
     - 0.538
     - 0.572
   * - ``trimstep``, reach to code 0 and 63
     - 16 mV
     - 18.15, 18.09
     - 17.43, 17.40
     - 18.35, 18.32
     - 17.29, 17.24
     - 18.50, 18.46
   * - ``startup``, 1 us ramp
     - 10 us (5 us budget)
     - 0.98
     - 0.43
     - 1.07
     - 0.68
     - 0.69
   * - ``cmfb``, sensed CM error
     - +-2 mV
     - -1.03
     - -0.94
     - -0.29
     - -1.33
     - -0.85
   * - ``function``, held error
     - 16 mV
     - 1.28
     - 1.11
     - 1.50
     - 1.30
     - 1.03
   * - ``function``, first-sample CM error
     - 10 mV
     - 0.21
     - 2.92
     - 2.07
     - 1.80
     - 3.25
   * - ``function``, worst CM error
     - 15 mV
     - 0.73
     - 2.92
     - 3.34
     - 2.21
     - 3.25
   * - ``gain``, gain error, end points at ±400 mV
     - ±0.5 %
     - -0.104
     - -0.085
     - -0.130
     - -0.107
     - -0.072
   * - ``linearity``, worst of 0.3, 0.9 and 1.5 V CM
     - 0.05 %
     - 0.0049 (1.5 V)
     - 0.0022 (0.9 V)
     - 0.0139 (1.5 V)
     - 0.0026 (1.5 V)
     - 0.0018 (1.5 V)
   * - ``headroom``, smallest Vds - Vdsat of the output branch
     - 0 mV
     - 68.3
     - 75.7
     - 25.4
     - 62.6
     - 91.1
   * - ``settling``, full-scale step to 0.5 mV
     - 80 ns
     - 50.9
     - not run
     - 29.6
     - not run
     - 50.8

Every row that the specification or the project holds is met at every
crossing but two items, which stay listed here. The OTA's unity-gain
frequency reads 79.4 MHz at ff_passive_high against the 80 MHz budget that
the plan sets at ss and 100 C (77.5 MHz in the run of section 3). The
settling that the budget serves reads 50.8 ns there against the 80 ns
row. The ``isolation`` deck at ss_passive_low again had not finished after
the 30-minute limit, for the reason given in section 3.

The model's SFDR at 1.71 V and 100 C, with the block parameters of that
crossing at each corner's transistors and passives, is 82.4 dB at tt,
84.3 dB at ss and 78.3 dB at ff (``signoff sim signoff/rinth.toml model
--at vdd=1.71 --at temp=100``), against the 62 dB row. At ff there the
model's track HD3 at 1.5 V CM reads -112.3 dB against the transistors'
-91.0 dB, the cross-check that ``signoff/pending`` lists.
