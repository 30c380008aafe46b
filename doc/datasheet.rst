.. ===========================================================================
.. datasheet.rst    Rinth multiplexer and track-and-hold datasheet
.. ===========================================================================

Rinth datasheet
===============

1. Description
--------------

Rinth is an eight-channel analog multiplexer and differential switched-
capacitor track-and-hold for the SKY130 process. It selects one of eight
differential sense pairs and holds twice their difference around 0.9 V for a
monitor ADC sampling at 5 MS/s. The input common mode never reaches the
amplifier. During hold a shunting switch (S_sh) joins the input-side plates of
the two 2 pF sampling capacitors, so only the differential charge moves onto
the 1 pF feedback capacitors (EE247 lecture 18, Input Common-Mode
Cancellation, and Differential T/H Combined with Gain Stage). A 6-bit current
DAC on the folding nodes of the OTA trims the input-referred offset in steps of
about 0.55 mV over at least 16 mV either way.

The multiplexer is made of bootstrapped nfet T-switches, and the input
switches S_in are bootstrapped nfets, so that the track path has no pfet
and its conductance does not change over the input range; every device on
a boosted node is a 5 V device. The sampling network
uses bottom-plate sampling on MIM capacitors, the amplifier is a folded-cascode
OTA with a switched-capacitor CMFB, and a constant-gm reference with a start-up
circuit biases every block. A small register block, clocked by phi2, holds the
channel select, the trim code and the reset state.

.. code-block:: text

    in_p0..7 --+  T-switch mux   mux_p - S_in -|Cs+ 2p|- x_p -+-|Cf+ 1p|-+- out_p -- 2 pF
               +- 16 mux_switch                 phi1 S_x phi1e-+          |
    in_n0..7 --+                             S_sh phi2      +--+--+  S_o phi1
                              mux_n - S_in -|Cs- 2p|- x_n -| OTA |-+-|Cf- 1p|- out_n -- 2 pF
    sel0..2, trim0..5, rst_n - control (on phi2) - en0..7, code0..5 - trim_dac - OTA folding nodes
    phi1, phi1e, phi2 - clock_driver - switch gates     bias (constant-gm, start-up) - OTA, CMFB, DAC
    vcm (0.9 V) - S_x, CMFB reference, DAC replica       cmfb (switched-capacitor) - OTA cmc

2. Pins
-------

The following table lists the pins of the top cell ``rinth`` in the order of
its subcircuit. Every logic pin is in the vdd domain and is read as a CMOS
level.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - in_p0 .. in_p7
     - input
     - analog
     - Positive input of channels 0 to 7
   * - in_n0 .. in_n7
     - input
     - analog
     - Negative input of channels 0 to 7
   * - out_p, out_n
     - output
     - analog
     - Held output, out_p - out_n = 2 (in_p - in_n) around vcm, valid at the
       end of phi2
   * - vcm
     - input
     - analog
     - Common-mode reference, 0.9 V. Sets the summing nodes in track, the
       CMFB target and the trim DAC replica
   * - phi1
     - input
     - logic
     - Track phase. Closes S_in and S_o and refreshes the CMFB
   * - phi1e
     - input
     - logic
     - Early track phase. Closes S_x; its fall is the sampling instant
   * - phi2
     - input
     - logic
     - Hold phase. Closes S_sh and clocks the control registers on its
       rising edge
   * - sel0 .. sel2
     - input
     - logic
     - Channel select, binary, sel0 is the least significant bit
   * - trim0 .. trim5
     - input
     - logic
     - Offset trim code, binary, trim0 is the least significant bit. Raising
       the code moves out_p - out_n negative
   * - rst_n
     - input
     - logic
     - Reset, active low, asynchronous assertion
   * - vdd
     - supply
     - 1.8 V
     - Supply of every block
   * - vss
     - supply
     - ground
     - Ground and substrate

3. Operating conditions
-----------------------

The following table gives the conditions under which the figures of section 4
hold. The three phases, the select and trim codes, rst_n and vcm come from the
host.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.80 V typical
   * - Temperature
     - 0 to 100 C
     - 27 C typical
   * - Differential input
     - -400 to +400 mV
     - in_p - in_n of the selected channel
   * - Input common mode
     - 0.3 to 1.5 V
     - every input stays within 0.1 to 1.7 V
   * - Source impedance
     - 1 kOhm per side
     - every channel, selected or not
   * - Sample rate
     - 5 MS/s
     - 200 ns period, phases as in section 5
   * - Clock and logic drivers
     - 100 Ohm, 0.5 ns edges
     - full swing from vss to vdd
   * - Output load
     - 2 pF per side
     - ADC input, to ground
   * - Reference vcm
     - 0.9 V through 100 Ohm or less
     - switched-capacitor load from S_x and the CMFB refresh
   * - Bias
     - internal
     - constant-gm reference on ``res_high_po`` with a start-up circuit, no pin

4. Electrical characteristics
-----------------------------

The following table gives every figure of the sign-off run at the three
corners: tt (1.80 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and
ff (1.89 V, 100 C, resistors and capacitors low). Two rows hold the gain and
the linearity at 1.71 V and 100 C at each corner's transistors and passives.
Every figure comes from the clean-clone CI run of commit de3ee8d, which ran
``signoff run`` on ``signoff/rinth.toml``, ``signoff/ota.toml`` and
``signoff/cmfb.toml``, except where the row names ``make mismatch``. That run
ended in SIGNOFF OPEN for ``signoff/rinth.toml``, with the model's two track
cross-checks pending (design note 27), and SIGNOFF PASS for the OTA and the
CMFB. CI holds the three mismatch rows of the held output CM, the gain error
and the trim reach at their worst corner alone (ff, ss and ss), and ``make
mismatch`` runs them at every corner (``doc/mismatch.rst``). Where a row adds
temperatures, supplies, CMs or mismatch samples, the worst of them is given,
with the case in parentheses. The source column says
what was simulated: "core extracted" is the whole circuit with the
capacitance-only extraction of the drawn OTA and CMFB and every other block
(multiplexer, sampler, bias, trim DAC, clock driver, control logic as kit
cells) from its schematic with estimated wire loads. "Model" is the
real-number model with the block parameters of that corner (section 9).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Held error against 2 x input, 8 channels (mV)
     - 16 max
     - 1.069
     - 1.144
     - 1.139
     - core extracted
   * - Offset after trim, CMs 0.3, 0.9 and 1.5 V, 10 mismatch samples (mV)
     - -1 to +1
     - +0.223 (sample 4)
     - +0.202 (sample 9)
     - -0.306 (sample 4)
     - core extracted
   * - Gain error against 2, before trim, end points at -400 and +400 mV (%)
     - -0.5 to +0.5
     - -0.080
     - -0.090
     - -0.085
     - core extracted
   * - The same at 1.71 V and 100 C (%)
     - -0.5 to +0.5
     - -0.108
     - -0.104
     - -0.129
     - core extracted
   * - Gain error, 10 mismatch samples (%)
     - -0.5 to +0.5
     - -0.099 (sample 6)
     - -0.109 (sample 6)
     - -0.106 (sample 6)
     - core extracted
   * - Static linearity, end-point line, 17 levels, share of 1.6 V (%)
     - 0.05 max
     - 0.0020 (0.9 V CM)
     - 0.0023 (1.5 V CM)
     - 0.0026 (1.5 V CM)
     - core extracted
   * - The same at 1.71 V and 100 C (%)
     - 0.05 max
     - 0.0067 (1.5 V CM)
     - 0.0049 (1.5 V CM)
     - 0.0139 (1.5 V CM)
     - core extracted
   * - Settling of a full-scale step to 0.5 mV, from the start of hold (ns)
     - 80 max
     - 48.2 (0 C)
     - 64.8 (0 C)
     - 37.8 (0 C)
     - core extracted
   * - Crosstalk from an off channel, 2.5 MHz full scale, 100 C (dB)
     - -60 max
     - -88.6
     - -88.7
     - -88.6
     - core extracted
   * - SFDR at 2.3 MHz, 1024 samples, worst of CMs 0.3, 0.9 and 1.5 V (dB)
     - 62 min
     - 90.59
     - 89.91
     - 87.80
     - model
   * - Model gain error against the transistors (%)
     - 0.05 max
     - 0.0061
     - 0.0075
     - 0.0044
     - model against core extracted
   * - Supply power at 5 MS/s, full-scale input (mW)
     - 2 max; 1.5 max (budget)
     - 1.420
     - not run
     - not run
     - core extracted
   * - Held output ripple for 10 mV at 1 MHz on vdd, +400 mV input, record with no row (uV)
     - none
     - 10.5
     - not run
     - not run
     - core extracted (``psrr`` bench, design note 31)
   * - Input-referred noise at 100 C, estimate from .noise (uV rms)
     - 150 max (stretch)
     - 127.3
     - 122.8
     - 132.4
     - core extracted
   * - Phase margin of the differential loop in hold (deg)
     - 60 min
     - 81.8 (0 C)
     - 83.1 (0 C)
     - 81.4 (0 C)
     - core extracted
   * - Phase margin of the common-mode loop in hold (deg)
     - 45 min
     - 97.8 (0 C)
     - 95.9 (0 C)
     - 98.7 (0 C)
     - core extracted
   * - Bias start-up to 5 % of final current, 1 us and 1 ms supply ramps, 0 and 100 C (us)
     - 10 max; 5 max (budget)
     - 0.97 (100 C, 1 us)
     - 0.98 (100 C, 1 us)
     - 0.96 (100 C, 1 us)
     - bias schematic, OTA and CMFB extracted
   * - Output CM error of the first sample after reset (mV)
     - 10 max
     - 2.56
     - 2.84
     - 1.33
     - core extracted
   * - Worst output CM error of 8 samples, CMs 0.3 to 1.5 V (mV)
     - 15 max
     - 2.56
     - 2.84
     - 3.35
     - core extracted
   * - The same, 10 mismatch samples (mV; tt and ss from ``make mismatch``)
     - 10 max
     - 4.89 (sample 7)
     - 5.43 (sample 7)
     - 5.81 (sample 10)
     - core extracted
   * - Trim step, input-referred (mV)
     - 0.5115 to 0.5885
     - 0.542 to 0.569
     - 0.538 to 0.565
     - 0.543 to 0.572
     - schematic (trim DAC)
   * - Trim reach from mid code to code 0 and to code 63, 10 mismatch samples (mV)
     - 16 min
     - 16.87, 16.84 (0 C, sample 5)
     - 16.66, 16.62 (0 C, sample 5)
     - 17.01, 16.99 (0 C, sample 5)
     - schematic (trim DAC)
   * - OTA unity-gain frequency, hold-state load, 100 C (MHz)
     - 80 min
     - 106.9
     - 85.2
     - 142.1
     - extracted OTA
   * - OTA phase margin, hold-state load, 100 C (deg)
     - 65 min
     - not run
     - 83.5
     - not run
     - OTA and CMFB extracted
   * - Smallest Vds - Vdsat of the OTA's folding sources, cascodes and sinks, outputs held at 0.5 and 1.3 V, 1.71 and 1.89 V, 0 and 100 C (mV)
     - 0 min
     - 51.0 (1.71 V, 100 C)
     - 68.3 (1.71 V, 100 C)
     - 25.4 (1.71 V, 100 C)
     - core extracted
   * - CMFB sensed CM error at the end of phi1, eight sink gates on cmc (mV)
     - -2 to +2
     - -1.44 (0 C)
     - -1.24 (0 C)
     - -1.39 (0 C)
     - extracted CMFB
   * - Largest switch on-resistance, 0.1 to 1.7 V (Ohm)
     - 200 max
     - not run
     - 38.7
     - not run
     - schematic (sampler)
   * - S_x and S_o on-resistance at 0.9 V (Ohm)
     - 200 max
     - not run
     - 150.1
     - not run
     - schematic (sampler)
   * - Off T-switch isolation at 2.5 MHz, 100 C (dB)
     - -80 max
     - -139.5
     - -139.8
     - -135.3
     - schematic (multiplexer)
   * - Track HD2, 2.2998 MHz, +-0.2 V a side, worst CM (dB)
     - -65 max
     - -118.5 (0.3 V CM)
     - -117.8 (0.3 V CM)
     - -119.8 (0.9 V CM)
     - schematic (multiplexer, sampler)
   * - Track HD3, the same (dB)
     - -65 max
     - -99.6 (0.3 V CM)
     - -98.4 (0.3 V CM)
     - -98.7 (0.3 V CM)
     - schematic (multiplexer, sampler)
   * - Track, largest of HD2 to HD7, the same (dB)
     - -65 max
     - -99.6 (HD3, 0.3 V CM)
     - -98.4 (HD3, 0.3 V CM)
     - -98.7 (HD3, 0.3 V CM)
     - schematic (multiplexer, sampler)
   * - Model track HD3 against the transistors, largest difference over the CMs (dB); missed at ss, pending (design note 27)
     - 3 max
     - 1.94
     - 5.30
     - 1.15
     - model against schematic
   * - Model largest track harmonic against the transistors, the same (dB); missed at ss, pending
     - 3 max
     - 3.00
     - 5.30
     - 1.15
     - model against schematic
   * - Smallest margin of a track-path device to the kit's voltage limits, 100 C (V)
     - 0 min
     - not run
     - not run
     - 0.0094
     - schematic (multiplexer, sampler)
   * - Self-checking logic bench failures, unknown outputs after reset
     - 0, 0
     - 0 of 1981 checks, 0
     - same run
     - same run
     - RTL in Icarus, with the model
   * - Routing DRC and antenna violations; worst setup or hold slack at the slow and fast library corners, 5 % derate (ns)
     - 0; 0 min
     - 0; +1.821 (slow), +0.507 (fast)
     - same run
     - same run
     - OpenROAD flow on sky130_fd_sc_hd

The unity-gain frequency of the OTA is the row of ``signoff/ota.toml``, where
the CMFB is its schematic. The same figure with both blocks extracted in the
whole-circuit hold load is 83.8 MHz at ss and 100 C (row ``ota_gbw``). The logic rows run once,
because no process corner bears on an RTL simulation, and the flow times its
own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell libraries.

The headroom row holds every device of the OTA's output branch in
saturation over the full output swing at each pairing of 1.71 or 1.89 V with
0 or 100 C. At 1.71 V and 100 C the model's SFDR, with the block parameters
of that crossing, is 82.4 dB at tt, 84.3 dB at ss and 78.3 dB at ff,
set by the third harmonic (``signoff sim signoff/rinth.toml model --at
vdd=1.71 --at temp=100`` on the circuits of de3ee8d). Section 4 of
``doc/crossings.rst`` gives the other benches at the crossed corners.

The supply power splits by block as the following table gives, at tt. The
static share of each analog block is the current into its supply pin in the
hold state with every phase static (``signoff sim signoff/rinth.toml supply
--corner tt`` on the circuits of de3ee8d, the ``supply`` bench, OTA and CMFB
extracted). The switching share is the supply power of the ``power`` bench
in the CI run above, less the static sum. It is drawn by the clock
driver, the control logic, the gates of the multiplexer switches and S_in
with their bootstrap capacitors, and the CMFB's refresh.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power (uW)
     - Share
   * - OTA (folding sources, tail and output branches)
     - 767.9
     - 54.1 %
   * - Trim DAC (replica pair, mirrors and unit sinks)
     - 310.6
     - 21.9 %
   * - Bias (constant-gm core, cascode biases, vbcm, vbtail and vbdac replicas)
     - 303.9
     - 21.4 %
   * - CMFB, sampler, clock driver and multiplexer switches, static
     - 0.03
     - 0.0 %
   * - Switching (clock driver, control logic, switch gates, CMFB refresh)
     - 37.6
     - 2.6 %
   * - Total at 5 MS/s, full-scale input (``power`` bench)
     - 1420.0
     - 100 %

The following plots show the held output and its error from the end-point line
at tt for the three input CMs, from the linearity runs of the same CI run. The
dashed lines mark 0.05 % of the 1.6 V span.

.. image:: transfer_tt.png

.. image:: inl_tt.png

The following plots show the two full-scale steps of the settling bench at tt
and 0 C from the same CI run, and their error from the final value with the
0.5 mV band.

.. image:: settling_tt_0C.png

.. image:: settling_error_tt_0C.png

The following plots show the model's output spectrum at 2.2998 MHz (1024
samples at 5 MS/s, full scale) at ff, the corner of the lowest SFDR, for the
three input CMs, from the model bench of the same CI run. The largest spur
is the third harmonic, which folds to 1.90 MHz: -87.8 dB at 0.3 V CM and
-88.6 dB at 0.9 and 1.5 V CM, most of it from the hold stage's transfer.

.. image:: spectrum_0.3.png

.. image:: spectrum_0.9.png

.. image:: spectrum_1.5.png

5. Timing
---------

The host supplies three phases at 5 MS/s. The following table gives their
timing within the 200 ns period, with 0.5 ns edges centred on the times given.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Phase
     - High
     - Drives
   * - phi1
     - 0 to 96 ns
     - S_in, S_o and the CMFB refresh (track)
   * - phi1e
     - 0 to 94 ns
     - S_x. Its fall, 2 ns ahead of phi1, is the sampling instant
   * - phi2
     - 100 to 196 ns
     - S_sh and the control registers (hold)

Hold starts at the 50 % point of the rising edge of phi2. The output settles
within 0.5 mV in less than 80 ns of hold (section 4), and the ADC samples it
at 195 ns. phi1 and phi2 must never overlap, because S_in and S_sh would then
short the two inputs of the selected channel together.

The select, the trim code and the release of reset are registered on the
rising edge of phi2. The testbenches change each of them at least 50 ns ahead
of that edge. The routed logic is timed (``flow`` bench) with these inputs
arriving up to 40 ns before the edge and held at least 20 ns after it, with a
5 % derate, at the slow and fast corners of the cell library. The following
table gives when each input takes effect.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Input
     - Effect after the phi2 edge that registers it
   * - sel0 .. sel2
     - The channel switches change during that hold, while S_in is open. The
       new channel is tracked in the following track phase and its first held
       sample is valid at 195 ns of the next period.
   * - trim0 .. trim5
     - The DAC currents change at the start of that hold, but the sample
       held at its end has not settled to the new code and must be
       discarded. The sample of the next period carries it. The logic bench
       checks against the model only that the code registers at that edge.
       The model applies the new code to the sample of that same hold, one
       sample earlier than the transistors, and does not model the settling
       of the DAC step.
   * - rst_n high
     - The CMFB leaves its reset state and the select and trim code are
       loaded at the same edge, so the first valid held sample follows as for
       a change of select.

6. Reset and power-up
---------------------

While rst_n is low, every channel is off, the trim code is 32 and the CMFB
holds cmc at its bias and both outputs at vcm. The assertion is asynchronous.
Reset is released by the first rising edge of phi2 after rst_n goes high, and
the first held sample of the selected channel is valid 295 ns after that edge
once the bias runs. Because the steered DAC has no zero code, code 32 leaves
half a step (about 0.27 mV) of input-referred offset.

At power-up the bias reference must start before any held sample is valid.
The power-up testbench (``benches/powerup.sp``, run by ``make powerup``
outside CI) ramps the supply from 0 in 1 us with vcm, every logic input and
every phase following the ramp through their source impedances, runs the
clocks from the start, releases rst_n 1 us after the ramp (at 2 us) and
drives channel 0 with +300 mV at 0.9 V CM. A held sample counts as valid when
its differential output is within 1 mV of the settled value and its output
common mode within 15 mV of 0.9 V. The following table gives the time from the
start of the supply ramp to the first valid sample after which every sample
stays valid.

.. list-table::
   :header-rows: 1

   * - Corner
     - First valid sample
     - Settled output CM error
     - Source
   * - tt, 1.80 V, 27 C
     - 2.395 us
     - -1.79 mV
     - core extracted
   * - ss, 1.71 V, 0 C
     - 2.395 us
     - -1.94 mV
     - core extracted
   * - ff, 1.89 V, 100 C
     - 2.395 us
     - +2.21 mV
     - core extracted

The figures are those of ``make powerup`` on the circuits of commit de3ee8d,
recorded in ``doc/powerup.rst`` (the bench uses ngspice's default solver).
The bias runs and the output common mode is within 11 mV of vcm from
1.395 us at every corner, so the release of rst_n sets the time: the first
sample after it is valid at every corner. The start-up row puts the bias
reference within 5 % of its final current at most 0.98 us after the end of
a 1 us ramp (section 4). A host should release rst_n no earlier than 2 us
after the start of a 1 us supply ramp, the case simulated, and can use the
first held sample after that release.
Only a release of rst_n at 2 us was simulated.

7. Production trim
------------------

The offset is trimmed once on the tester with the chip running at 5 MS/s,
and the chosen code is stored by the host and applied to trim0 .. trim5 in
operation. Raising the code moves the output negative by about 1.1 mV
(0.55 mV referred to the input) a step.
``scripts/trim.tcl`` runs the same procedure on the whole-circuit netlist. The
steps are as follows.

1. Power up, run the clocks, select one channel and release reset with the
   trim pins at code 32.
2. Short that channel's inputs together at 0.9 V, each through its normal
   source impedance.
3. Read the held differential output at 195 ns of a period at least one
   period after the select was registered, and halve it. This is the
   untrimmed offset at code 32.
4. Set code 63 if that offset is positive, or code 0 if it is negative, and
   read the offset again in the same way, discarding the first sample after
   the change.
5. Divide the change of offset by the change of code to get the step, and
   choose the code that cancels the offset at code 32, rounded to the nearest
   integer and limited to 0 .. 63.
6. Apply the chosen code and check the residual offset at input CMs of 0.3,
   0.9 and 1.5 V. It must lie within +-1 mV.

In the sign-off run the procedure was run at each corner, and the residual at
the same corner was within +-0.31 mV in each of 10 mismatch samples (section
4). The residual at another temperature than that of the trim was not
simulated.

8. Layout of the core
---------------------

The OTA and the CMFB are drawn by Magic Tcl scripts (``layout/ota.tcl`` and
``layout/cmfb.tcl``) from the PDK's device generators. Both are DRC-clean and
match their schematics in LVS. The following table gives their sizes.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Block
     - Size
     - Arrangement
   * - OTA
     - 135.9 x 97.5 um
     - Input pair of 2 x 12 fingers of 4/0.5 um in a common-centroid quad,
       tail of 30 fingers below it, interdigitated PMOS and NMOS current
       source and cascode rows with dummies at both ends (PMOS cascodes of
       20 two-finger units of 10/0.5 um, NMOS cascodes of 8 of 5/1 um),
       every NMOS sink finger on cmc
   * - CMFB
     - 128.9 x 26.3 um
     - One row of 16 MIM units of 4.85 x 4.85 um at a 7.9 um pitch, the
       eight sense units with p and n alternating, four refresh units of
       each side at its end, switches in a row below

The following pictures show the two layouts as built by ``make layout`` and
drawn by ``make pictures``.

.. image:: ota_layout.png

.. image:: cmfb_layout.png

The multiplexer, the sampler, the bias, the trim DAC, the clock driver and
the control logic are not drawn yet.

9. Behavioural model
--------------------

``model/rinth.sv`` is a real-number SystemVerilog model of the whole macro
for Icarus Verilog (``iverilog -g2012``). It has the ports of the macro, with
real inputs for the sixteen sources (each taken behind 1 kOhm) and real
outputs, and reads its parameters from a text file that the ``model`` bench
writes at each corner from block simulations (``model/model.tcl``). The
following table lists what the model computes and where each parameter comes
from.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Part
     - Equation
     - Parameters
   * - Track
     - The source, the channel input, the mux node and the plate of each
       side as a ladder with R(V) of the mux switch and of S_in, C(V) and
       leakage at each node, integrated in fixed steps (1 ns in the
       CI spectra, 0.5 ns in the long records) by second-order backward
       differences
     - AC and DC runs of the held path at 37 levels
       (``benches/model_path.spice``), per side
   * - Sampling
     - The plate levels when phi1e falls, with the charge that S_x leaves
       on the islands as a gain, and kT/C noise of kT / (Cs + Cf + Cp) per
       side from a fixed seed
     - Clocked sampler run at two DC levels
       (``benches/model_sample.spice``)
   * - Hold
     - v_out (1 + (Cs + Cf + Cp) / (Cf A(v_out))) = (Cs / Cf) v_s, with the
       offset and the trim term v_os - (code - 32) step added to v_s, then
       slewing and settling with tau = (Cs + Cf + Cp) / (Cf 2 pi GBW)
     - Capacitors, summing-node capacitance, the large-signal transfer of
       the OTA in the hold loop, GBW, slew rate, offset and trim step from
       the hold-state core (``model/model_hold.tcl``)

The model's track HD3 is compared with the transistor ``track`` bench at the
same corner, and its gain error with the transistor ``gain`` bench. Section 4
gives both comparisons and the model's SFDR at each corner.

The longer records of ``make sweep`` (a 4096-level ramp and a 16384-sample
spectrum at each CM and corner) are in ``doc/sweep.rst``. Their worst
linearity error is 0.0019 % of the span (ff) and their worst SFDR 90.84 dB
(ff, 0.3 V CM).
