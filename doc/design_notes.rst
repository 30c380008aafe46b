.. ===========================================================================
.. design_notes.rst    design failures met, with cause and fix
.. ===========================================================================

Design notes
============

Each note gives a failure met while the first circuit was brought up, its
cause and the fix. Figures are from the schematic, in the run named.

1. Output common mode in the hold-state benches
-----------------------------------------------

The stability bench printed no margin at tt, because both outputs sat 30 mV
below vcm in the hold operating point. The bench-only 10 GOhm path from cmc to
its settled level was too weak against a few pA of switch junction leakage at
cmc, which the refresh capacitors remove every period in the real circuit. The
three bench-only DC paths are now 1 TH inductors, a DC short that is open at
every analysed frequency. The outputs then sit within 0.5 mV of vcm at tt
(``.op`` of ``benches/hold_state.spice``).

2. Output common mode over temperature
--------------------------------------

With the paths of note 1 mended, the outputs still sat 5.7 mV from vcm at tt
and 100 C, beyond the 5 mV gate of the stability bench. The trim DAC draws
31.5 LSB from each folding node at mid code, and its LSB follows gm while the
vbcm replica in the bias subtracted a fixed share of the reference current.
Over 0 to 100 C the two part by about 16%, which moves the current that cmc
must supply, and the output common mode moves by the same amount divided by
the cmc transconductance. The DAC now returns 31.5 LSB to each folding node
through a PMOS mirror of its own sink array, so the OTA sees only the
difference, and the vbcm replica runs at the full 10 uA of a sink finger. The
hold operating point then lies within 3.6 mV of vcm at tt, ss and ff, at 0 and
100 C (``.op`` of ``benches/hold_state.spice`` by hand). The return costs
15.4 uA from vdd.

3. Hold operating point at tt and 0 C
-------------------------------------

Gmin and source stepping both failed in the hold state at tt and 0 C, and
ngspice fell back to a transient operating point that then failed. A nodeset
of the outputs, summing nodes and cmc near their expected levels lets the
Newton iteration converge. The nodeset changes no solution.

In the clean-clone CI runs the same operating point failed again, at tt
and 0 C and then at ss and 0 C, with a singular matrix at a refresh plate of
the CMFB (``xcmfb.rb_p``, then ``xcmfb.ra_n``): in hold these reach a fixed
level only through the refresh switches, which open while source stepping
ramps the phases with the supply. A nodeset for the plates mended the first
corner only. ``benches/hold_state.spice`` now also sets ``rshunt`` to
10 TOhm, which moves the hold outputs by 0.3 mV at tt and 100 C, where the
point converges without it, and is open beside the capacitors of every node
above 10 kHz. ``signoff sim signoff/rinth.toml stability`` then gives 78.95
to 80.28 degrees (dm) and 99.35 to 107.23 degrees (cm) at tt and ss, 0 and
100 C, schematic.

4. Ratios of kit devices
------------------------

The trim DAC's 31 to 32 step was 0.36 mV at ff and 0.69 mV at ss when its
ratios were built with ``nf``, because the kit scales its corner threshold
shift with a device's total width. Ratios are now repeated units of equal
size, and the step stays within 0.53 to 0.55 mV (``trimstep`` at tt, 0 and
100 C).

5. Bias start-up at ss and 0 C
------------------------------

With one injector the constant-gm reference stayed off at ss and 0 C. A
second injector was added. Both turn off once the reference runs.

6. Leakage at a 1.5 V input common mode
---------------------------------------

The first full run missed the linearity row at ff, 1.5 V CM, with 0.208% of
the span, and the error grew exponentially toward both ends of the range. At
-400 mV one input sits at 1.7 V, and at ff and 100 C the seven off output
gates of the multiplexer each leaked 450 nA from the mux node at 1.7 V
(LVT pfet, L = 0.35 um, its gate only 0.19 V above its source), about 3 uA
into the 1 kOhm source in all. The off pfet of S_sh leaked from the higher
bottom plate to the lower one in the same way. Both pfets now have
L = 0.5 um at the same W/L, 300/0.5 in the multiplexer and 230/0.5 in S_sh.
An off multiplexer switch then leaks 71 nA at 1.7 V, and the linearity at
ff and 1.5 V CM is 0.036% (``signoff sim signoff/rinth.toml linearity
--corner ff``, schematic). The largest single switch of the sampling path is
193 Ohm at ss and 0 C, within 200 Ohm.

7. Starting state of the whole-circuit benches
----------------------------------------------

The first full run missed the project's own row on the output common mode of
the first held sample after reset at ff, with 17 mV against 10 mV. The
phases started low at t = 0, so in the operating point every switch of the
sampler was open and the summing nodes floated. ngspice settled the OTA there
with its folding nodes near 0.3 V, and the bias and OTA took about 300 ns to
recover. The reset switches could not hold the outputs at vcm meanwhile, so
the sense capacitors of the CMFB started 16 to 32 mV from their reset value,
and the refresh removes only a fifth of that each period. The phases now
start in the track state (``benches/clocks.spice``), as they do on the chip,
where the clock runs before reset is released. The first sample is then
1.9 mV from vcm at tt, 3.3 mV at ss and 2.1 mV at ff (``function`` bench,
schematic).

8. Budgets still missed
-----------------------

The following budgets of the plan are missed by the first cut. They stand in
``signoff/pending`` where a row judges them.

- The multiplexer node carried up to 0.87 pF at ss, 0 C and 1.7 V against
  0.6 pF before the output pfets grew to 300/0.5 (note 6), which adds more.
  No sizing found by a sweep of the gates met the curvature and
  on-resistance budgets together below 0.68 pF.
- The track time constant with the 1 kOhm source was 5.2 to 5.3 ns against
  5 ns at ss, which still leaves 18 time constants in the 94 ns of track.
  The dummies of note 9 add about 0.3 pF to each plate, about 0.4 ns more
  (hand estimate, not simulated).

9. OTA input common mode following the input common mode
--------------------------------------------------------

The held output common mode moved with the input common mode: at 1.5 V input
CM it was 13 to 15 mV above vcm at tt, 9 to 12 mV at ss and 32 to 35 mV at
ff, against a few mV at 0.3 and 0.9 V (``function`` bench, schematic). Probes
of the same deck at tt showed the cause: the joined bottom plates fell from
1.5 V to 1.35 V when S_sh closed, and the summing nodes, which hold their
charge, fell 76 mV with them. The OTA tail then had 0.198 V instead of
0.26 V, its current changed, and the proportional switched-capacitor CMFB
passed the change to the output. The pfet of S_sh draws its channel charge,
about 0.5 pC a plate at 1.5 V, from the floating plates as it closes, while
S_in, opening just before, leaves about half of its own pfet channel charge
on each plate. The technique promises a fixed amplifier input common mode,
so this is a fault of the circuit, not of the bench.

Each plate now carries a pfet dummy of S_sh with drain and source joined,
driven by phi2, of 32 um2 of channel (64/0.5): the S_sh share of a plate less
the half that S_in leaves. A first try with the textbook half-size dummies
(120/0.5) over-corrected, raising the plates 116 mV at 1.5 V CM, because it
ignored the S_in charge. The phi2 output of the clock driver now has the
size of phi2_b, since it drives 0.6 pF of dummy gates. With the dummies the
plates move by -5 to +24 mV over the three input CMs and the summing nodes
stay within 8 to 25 mV of vcm (probes at tt), and the held output CM is
within 12 mV of vcm at
every input CM at tt, ss and ff (``signoff sim signoff/rinth.toml function``
at each corner, schematic). The plates set only the common mode in hold, so
the held difference does not change: the function error is 0.91 mV at tt,
0.68 mV at ss and 1.26 mV at ff.

10. OTA unity-gain frequency, second attempt
--------------------------------------------

The first cut gave 57.8 MHz at ss and 100 C against the 80 MHz of the
``ota_gbw`` row. The constant-gm bias sets gm through a ``res_high_po``
resistor, and the high-resistor corner takes about 25% off. The input pair
now has 12 fingers a side instead of 8, at the same 12.5 uA a finger, so the
replica of the trim DAC still matches its density: the tail has 30 fingers
(300 uA) and each folding source 19 (190 uA), with the cascodes unchanged at
40 uA. The trim DAC keeps its input-referred step by taking 3/128 of the
replica's difference current for its LSB instead of 1/64 (1.5 times as much
for 1.5 times the pair gm), and its common-current return is widened for the
larger current. Results (schematic): 81.9 MHz and 80.1 degrees at ss and
100 C (``ota`` bench); trim step 0.530 to 0.551 mV and reach 17.07 mV at tt
(``trimstep``); settling 53.6 ns worst at ss (``settling``); trimmed offset
-0.27 to +0.30 mV over 10 mismatch samples at tt (``trim``). The output
common-mode error of the first sample after reset grew from 1.9 to 5.5 mV at
tt (6.6 mV at ss, 0.5 mV at ff), inside its 10 mV, because the larger tail
passes more of the summing-node common-mode step to the output.


11. Trim range under mismatch
-----------------------------

With 10 mismatch samples at ss and 0 C the reach from mid code to either end
code was 15.56 to 17.78 mV, and 3 samples stayed under 16 mV (``trimstep``
bench, schematic). The nominal step was in its window, but the LSB current
spread by 3.3 % (sigma) between samples. Most of it came from the one-finger
replica pair (4 um2 a device against a 100 mV unbalance), the replica tail
against the 2/1 vbdac diode of the bias block, and the 3-unit PMOS mirror
that takes the LSB share. The replica now has four fingers a side at the
same density, its tail and the vbdac diode are at L = 4 um (W/L unchanged),
the difference mirror has 64 units with a 12-unit tap, and the sink diode 31
units. The last change raises the step by 3 %, because the step had fallen
to 0.52 mV at ss and 0 C. A two-finger replica was tried first and reached
only 15.80 to 17.35 mV at ss and 0 C. With the final sizes the reach is
16.62 mV or more in every sample at every corner at 0 and 100 C (60 samples,
``signoff sim signoff/rinth.toml trimstep``, schematic), and the nominal
step is 0.538 to 0.572 mV. The DAC now draws about 156 uA from vdd instead
of 72 uA. The null search sweeps in 1 mV steps instead of 0.3 mV, which
cuts the bench's CPU time by three with the same figures to 0.01 mV,
because the pair is linear within 1 mV of its null.

12. Hold-state benches on the drawn OTA
---------------------------------------

With the extracted OTA the stability bench printed no margin. The drawn OTA
has dummy fingers with drain, gate and source on one net, which have no
saturation to check, and ngspice's notes on stderr landed inside the
printed saturation lines, because both streams went to one file. The bench
now leaves out the devices whose drain, gate and source share a net, keeps
stderr in a file of its own and scans both for errors. The margins on the
extracted OTA at tt are 78.51 and 79.35 degrees (differential) against
78.94 and 79.79 on the schematic.

13. OTA layout
--------------

The first DRC-clean layout gave 80.25 MHz at ss and 100 C against the 80 MHz
row, with 90 fF on each folding node. Four changes, each run at ss and
100 C, raised it to 81.04 MHz: the PMOS cascodes put the outputs on their
outer strips and share the folding node in the middle, the dummies tie
straight to the rings, metal1 is kept short on the folding strips, and every
signal strip runs to a track on its own half of the block, so no track
crosses a strip of the other half (trim_n to trim_p fell from 4.9 to 3.1 fF).
Full metal stays on the tail and vdd source strips, which costs 0.03 MHz,
because short source metal adds source resistance that a capacitance-only
extraction cannot see. The cascodes were first drawn as four two-finger
units a side, twice the schematic width, which LVS caught. Magic's latch-up
rules asked for p-tap bands above the tail and below the n-well and an
n-tap band between the PMOS rows, so that every diffusion is within 15 um
of a tap.

14. CMFB layout and bench
-------------------------

The first bench read +11.4 mV at tt and 0 C because it sampled at the 50 %
point of the phi1 fall, while the opening switches kick vbcm by about
10 mV. It now samples 0.5 ns before the edge, at the last end of phi1 of 40
periods, since the refresh removes a start-up error of about -6 mV with a
time constant of about 6 periods. In the first layouts the p and n refresh
nodes coupled: with cmc beside rb_p the extracted error was +0.9 to +3.0 mV
and failed at ff and 100 C, and after a reordering of the tracks it was -7
to -8.6 mV, because about 1.6 fF from ra_n to rb_p turned the 0.4 V swing of
ra into common-mode error. The layout is now mirror symmetric about its
vertical centre line. Magic's full rules flagged the MIM units at a 7.5 um
pitch (capm.11), so they sit at 7.9 um.

15. Track distortion at 2.3 MHz
-------------------------------

Channel 0 in continuous track at +-0.2 V a side and 2.2998 MHz through
1 kOhm gave an HD3 of the differential charge on Cs of -53.6 dB at tt,
-54.5 dB at ss and -56.9 dB at ff, worst at 0.9 V CM (``track`` bench,
schematic, first sizes). The cause is the curvature of the track delay
tau(V) = R_on(V) Cs + 1 kOhm C_path(V) over each +-0.2 V window, since
HD3 is about omega times the magnitude of delta tau over 4, where delta tau is tau at the CM less
the mean of tau at CM +- 0.2 V. That estimate gave -55.3, -53.9 and
-57.1 dB against the measured figures. Most of the curvature came from the
turn-on of the channel charge of the on-path LVT pfets (about 311 um2 of gate
a side) near 1 V, not from the junctions of the mux node: removing the
seven off channels moved HD3 by 0.1 dB.

The LVT nfets now carry the signal up to about 1 V at ss and the pfets are
about the smallest that keep 200 Ohm at 1 V: 120/0.15 nfets with 60/0.35 and
100/0.5 pfets in the mux gates, 120/0.15 and 60/0.35 in S_in. Every switch
of the path needs the same nfet-heavy ratio, because an S_in with a small
nfet put its own resistance bump into the 0.9 V window. The mux output pfet
keeps L = 0.5 um, because at 0.35 um its leakage at ff and 1.5 V CM gave
-58 dB. S_sh has a 120/0.15 nfet, so that its channel charge matches S_in,
and a 100/0.5 pfet, with dummies of 29/0.5 from the charge balance of
note 9. With these sizes the worst HD3 is -66.4 dB (ff, 0.3 V CM) and the
worst HD2 -105.3 dB, and the held output CM is within 9.9 mV of vcm.
The sizes named in notes 6 and 9 are those of the first cut, and note 18
gives the sizes that replaced these.

The plan's curvature budget of 30 Ohm (R(CM) less the mean of R(CM +-
0.2 V)) predicted HD3 from R_on(V) alone, which case L1 of the review showed
to be the wrong measure. Its row, at ss and 0 C, reads 17.1 Ohm and is met,
but the same figure is 70 Ohm at ss and 100 C and 92 Ohm at tt (``sampler``
bench, schematic). A search of about 110 sizings found none that met that
budget at every corner together with the track row at ff and 0.3 V CM. The
track rows judge the distortion directly, at every corner and CM. The mux
node, with all eight switches off, S_in open and its wire, is 0.73 to
0.91 pF against the plan's 0.6 pF. The output CM of the first sample after
reset is now 9.19 mV at ss against its 10 mV row.

16. Output common mode with the drawn OTA
-----------------------------------------

With the extracted OTA and CMFB in the whole circuit, the held output common
mode at ss fell to 15.6 mV below vcm in the first sample after reset and
16.6 mV in the worst sample, against the 10 and 15 mV rows (clean-clone CI
run of the merged layouts, ss at 0 C). The schematic gave 9.1 and 9.8 mV,
the extracted OTA alone 13.9 and 14.4 mV and the extracted CMFB alone 10.6
and 11.6 mV. The error grew with the square of the held difference (1.2 mV
at 0.1 V, 16.6 mV at 0.8 V), and a trace of the common mode during one hold
showed it still decaying at 195 ns with a time constant of about 80 ns.
35 fF more on each folding node of the schematic OTA changed nothing, and
100 pF of test capacitance on vbtail or on the cascode gates moved it by 1
mV or less, while 100 pF on vbp took it to 5 mV. A full-scale step moves the
common mode of the folding nodes, which kicks vbp through the Cgd of the
folding sources (the layout adds 15 fF from each folding node to vbp), and
the constant-gm core restores vbp slowly because about 5 pF of source gates
hang on it. A separate 40 uA diode for the OTA's vbp made it worse (18.3 mV),
because its mirror moved the static current balance. The bias block now has
20 pF of PMOS gate from vbp to vdd, which holds vbp through the step.

17. OTA bandwidth with the drawn core, third attempt
----------------------------------------------------

With the extracted OTA and CMFB in the whole-circuit hold load, the
``ota_gbw`` row read 79.8 MHz at ss and 100 C against 80 MHz (the extracted
OTA with the schematic CMFB gave 81.0 MHz in ``signoff/ota.toml``). The
degeneration resistor of the constant-gm core is now 16.6 um long instead of
17.2 um, which raises every bias current by about 5 % and the pair's gm by
about 3.5 %. The row reads 82.9 MHz and the margin 79.8 degrees (``ota``
bench, ss at 100 C, extracted OTA and CMFB). The bypass of note 16 slowed
the bias start-up: with a 1 us supply ramp the reference reaches 5 % of its
final current 8.76 us after the supply at ss and 0 C, against 2.28 us
before. The start-up injector on vbp is now 2/2 instead of 0.42/2, which
took 9.49 us down to 8.76 us. The row (10 us) is met, and the plan's 5 us
budget is missed.

18. Track HD5 at ss and 0.9 V CM
--------------------------------

The first run of the model bench gave an SFDR of 61.3 dB at ss, 0 C and
0.9 V CM against the 62 dB row, limited by the fifth harmonic. The
transistor ``track`` deck showed the same at that corner (HD3 -67.4 dB, HD5
-60.2 dB, HD7 -67.6 dB), which its rows did not see, because they judge HD2
and HD3 only. Above about 1 V the LVT nfets fade while the pfets are still
weak, so the path resistance peaks near 1.02 V (367 Ohm for the T-switch and
180 Ohm for S_in at ss). The track delay then rises steeply from 0.9 to
1.0 V and falls again, a hump at +-0.1 V about the CM that is mostly fifth
and seventh harmonic.

Wider pfets lower the peak but add channel charge that switches on near
0.4 V at ff and 100 C, which sets the HD3 at 0.3 V CM. Both mux pfets at
twice their width gave HD5 -70.8 dB but HD3 -60.1 dB at ss and 0.9 V, and
SFDR 60.1 dB (model bench, ss). All nfets of the path at twice their width
gave HD3 -53.6 dB. About 350 candidates were then ranked with a quick
estimate of the track delay from an AC run at each level, which matched
the track deck within 1 dB at the first sizes. Widths alone trade the HD3
at ff and 0.3 V against the HD5 at ss and 0.9 V.

The mux input gate is now a 90/0.15 nfet, so that it fades more gently,
with an 85/0.35 pfet that lowers the peak. The mux output pfet is 90/0.45,
whose off leakage at ff, 100 C and 1.5 V CM still gives -74 dB (an
estimated -54 dB at L = 0.35). S_in has a 150/0.15 nfet, which holds the
path curvature at 19.5 Ohm, and the S_sh nfet follows it. The model gives
SFDR 71.0, 64.9 and 65.1 dB at tt, ss and ff, and the track HD3 is -65.6 dB
at worst (ff, 0.3 V CM), so that row keeps only 0.6 dB.

19. Real-number model
---------------------

The model reproduces the transistor track HD3 within 2.2 dB at every corner
and CM, including the -101 dB null at ff and 0.9 V, because its path takes
R(V) of both switches, C(V) of the input, mux and plate nodes and the
leakage into each node, per side, from an AC run of the held path at 37
levels. Two faults of the first cut were found by the logic bench. The
hold read the trim code at the same rising edge of phi2 at which the
control registers it, so the held output showed the previous code. It now
reads the code 10 ps after the edge. The code term was evaluated on the
unsigned 6-bit code, so codes below 32 held -9.4 V. It is now taken as a
real number.

From the hold-side parameters alone (Cs, Cf, Cp and the summing node
against the output) the model's gain error was 0.07 % from the transistors
at ff and 100 C against the 0.05 % row. A probe of the whole circuit showed
the cause: when S_x opens, its channel charge splits between the summing
node and vcm in a ratio that depends on the plate level through the
resistance of S_in, which puts a differential charge on the islands in
proportion to the signal. ``benches/model_sample.spice`` now samples two DC
levels with the real phases and takes the island charge just after phi1e
falls, which gives a sampling gain of +0.010, -0.010 and +0.056 % at tt, ss
and ff. Read at 99 ns instead, after S_in had opened and dragged the plates
by up to 64 mV, the island charge depended on the exact island capacitance,
and the figure came out 0.1 % too high at every corner. With the sampling
gain the model differs from the transistor gain bench by 0.005 to 0.012 %.

Under the sign-off ``.spiceinit`` (``ngbehavior=hsa``) a DC sweep of the
hold state falls back on gmin stepping at every point, and a transient
with the 1 TH DC paths fails at its first step. The gain curve is therefore
taken from a slow charge ramp, rising and falling and averaged, on a copy
of the core with 10 GOhm paths from each summing node to its output. Its
summing-node capacitance comes from the shunt-current injection, which is
flat from 100 kHz to 30 MHz, because the series injection drives the OTA's
inner nodes far from their levels and read 158 and 308 fF.

20. Output common mode under mismatch
-------------------------------------

With 10 mismatch samples at tt the held output CM was 3.6 to 32.0 mV from
vcm against the 15 mV row, offset the same way on every channel. Hold-state
operating points with mismatch in one block at a time put it in the bias
block (about 7 mV over 20 seeds, the OTA 1.4 mV, the trim DAC 0.3 mV, the
CMFB, sampler, multiplexer and clocks nothing). A 1 mV gate offset on the
single PMOS source of the vbtail replica moved the output CM by 4.2 mV in
the operating point and about 7 mV in the transient, because the tail's
150 uA a side is set against a 40 uA output branch and the CMFB corrects
through only three sink fingers. The vbcm replica adds about 1 mV per mV.
The vbtail replica is now eight copies of its branch and the vbcm replica
two, each a separate instance with its own mismatch draw, which costs about
80 uA. The row reads 1.8 to 9.2 mV (``function``, tt, 10 samples,
schematic bias with the extracted OTA and CMFB). The lower impedance on
vbcm halves the switch kick that the refresh capacitors sample (note 14),
which had partly cancelled a positive error at ff, so ``hold_cm`` is now
6.1 mV at ss and 10.9 mV at ff (7.9 and 6.6 mV before). Bias start-up at ss
and 0 C is 9.20 us (8.76 us before), and the bias draws about 168 uA
against the plan's 100 uA.

21. Logic bench, flow and plot scripts
--------------------------------------

Icarus would not pass a string parameter of the logic testbench on to the
model's ``PARAMS``, so the parameter file now reaches the model as a macro.
A check placed exactly on the rising edge of phi2 gave a result that
depended on event order, so every check of the bench now waits for an
absolute time inside the period. OpenSTA reports an unconstrained path as
an infinite slack, which Tcl's number test accepts, so the slack reader
takes only a plain number within 1e6 ns. A flow report case named ``*.log``
was silently left out by ``.gitignore`` and is now a ``.txt`` file. The
power-up bench first ran for 3.2 us and ended with the bias still off, so
it now runs for 24 us. ImageMagick refused the clip path of the plots while
its name was in single quotes, and takes it in double quotes.

22. Output common mode under mismatch at every corner
-----------------------------------------------------

Once the whole-circuit decks capped their steps at 1 ns (``doc/cpu_time.rst``),
ten mismatch samples of the function bench cost about two minutes of the CI
run a corner, so ``hold_cm_mismatch`` now runs at ss and ff as well as tt.
With eight copies of the vbtail replica (note 20) the 10 samples read 3.1 to
15.4 mV at ss and 5.2 to 11.2 mV at ff, and ss sample 7 missed the 15 mV row
(15.35 mV; ``signoff sim signoff/rinth.toml function --corner ss,ff
--samples 10``, schematic bias with the extracted OTA and CMFB). The vbtail
replica is now sixteen copies of its branch, which halves the variance that
its PMOS sources add. The same run with sixteen copies read 2.3 to 7.7 mV at
tt, 3.9 to 13.3 mV at ss and 5.6 to 12.2 mV at ff. Adding instances changes
the draw of every sample, so the samples are not the same draws as before;
the row judges all ten at each corner. The copies cost another 80 uA (the
supply power at tt rose from 1.361 to 1.514 mW in the clean-clone CI runs of
0a4762d and 60a0995), and the gates of the eight extra branches on vbp, vbpc
and vbnc slow the bias start-up at ss and 0 C from 9.20 to 9.59 us against
the 10 us row (``signoff sim signoff/rinth.toml startup --corner ss``).

23. Wire loads on the control, clock and bias nets
--------------------------------------------------

The top netlist carried estimated wire loads on the mux nodes, the outputs
and vcm only, so the phases, the enables, the code bits, reset and the bias
lines ran between blocks with no wire at all. ``circuits/rinth.spice`` now
adds about 0.15 fF/um of metal2 on each: 30 fF on each phase and enable,
15 fF on each code bit, reset and bias line, and 8 fF on trim_p, trim_n and
cmc. Against the clean-clone CI run of 60a0995, the run of ee44edc moved
the gain error from -0.014, -0.049 and -0.013 % to -0.006, -0.044 and
-0.004 % (tt, ss, ff), and model_gain from 0.0053, 0.0072 and 0.0096 % to
0.0136, 0.0020 and 0.0188 %, because the model's block decks do not carry
these loads. hold_cm at ff went from 10.87 to 11.18 mV, hold_cm_mismatch at
ss from 13.32 to 13.40 mV, and settling at ss and 0 C from 59.2 to 59.5 ns.
Every row is still met. The block benches (ota, stability, noise, track,
trimstep) build their own netlists and do not carry the new loads.

24. Bootstrapped track path
---------------------------

The review of 56bc62c found the largest harmonic of the track path at
-63.4 dB (HD5, ss, 0.9 V CM), from the conductance hump where the LVT nfets
of the mux T-switch and of S_in fade and the pfets take over above about
1 V (case M1 of ``doc/design_review.rst``). The track bench now prints HD2
to HD7 and row ``track_hd_max`` holds the largest (-65 dB, every corner,
CMs 0.3, 0.9 and 1.5 V). On the circuits of c411deb it read -71.31 dB at
tt (HD3), -63.55 dB at ss and 0.9 V (HD5) and -65.64 dB at ff and 0.3 V
(HD3) (``signoff sim signoff/rinth.toml track``, schematic).

Attempt 1: the mux gates, S_in and S_sh became bootstrapped LVT nfets with
no pfet in the path (each mux series gate 30/0.15 in six fingers, S_in
40/0.15, S_sh 10/0.15), each with a 0.5 pF MIM bootstrap capacitor
refreshed while the path holds. The mux opens 4 ns after S_in (its track
input is the complement of phi2), so its turn-off never reaches the
plates. Every corner and CM read -82.2 dB or lower (worst HD3, ff,
0.3 V), but devices on the boosted nodes exceeded the kit's 1.95 V at ff
(note 25).

Attempt 2: 5 V devices on every boosted node and a bottom-plate hold
released by the gate itself (note 25). The worst largest harmonic rose to
-86.0 dB (HD3, ff, 0.3 V), and at tt and 0.9 V the HD3 was -88.6 dB with
HD5 -94.0 and HD7 -97.4 dB, a series that the model did not show. The
5 V nfet gated by phi1 in the hold of S_in sat next to the bootstrap
bottom plate, so on the mux node while S_in tracked, and its channel
turned on and off as the level crossed about 0.9 V: without the hold
devices a copy of the deck gave -111.9 dB. The hold pair is now the other
way round, with the gate-detect nfet (off while tracking) next to the
plate, which gave -112.4 dB at tt and 0.9 V.

Attempt 3: at ff, 100 C and 0.3 V CM the HD3 was still -86.1 dB with
HD5 -100.9 dB. With 0.5 pF the boost at the lowest inputs is about 1.4 V
at ff, so the top plate sits about 0.4 V below vdd, and the 5 V pfet that
charges it, whose gate is the gate node, starts to conduct. The bootstrap
capacitors of the mux and of S_in are now 1 pF (14.14 um square), which
gave -98.7 dB there.

With these circuits the worst largest harmonic is -98.38 dB (HD3, ss,
0.3 V CM), 30 dB inside the row. The largest harmonic by corner and CM,
before (circuits of c411deb, largest harmonic -71.31 dB at tt and the
figures of the review at ss and ff) and after (``signoff run
signoff/rinth.toml`` on the circuits of this commit, schematic, dB):

.. list-table::
   :header-rows: 1

   * - CM
     - tt after
     - ss after
     - ff after
   * - 0.3 V
     - -99.55 (HD3)
     - -98.38 (HD3)
     - -98.72 (HD3)
   * - 0.9 V
     - -118.7 (HD2)
     - -112.8 (HD3)
     - -111.4 (HD3)
   * - 1.5 V
     - -115.5 (HD3)
     - -113.8 (HD3)
     - -112.0 (HD3)

Before, the worst was -63.55 dB (HD5, ss, 0.9 V), -65.64 dB at ff and
0.3 V (HD3) and -71.31 dB at tt (HD3). The model's SFDR is now 88.9, 87.3
and 79.3 dB at tt, ss and ff (70.97, 64.87 and 65.05 dB before).

26. Shunting switch and the held output CM
------------------------------------------

A bootstrapped S_sh takes the charge for its gate node from the plates,
through its capacitor and the switch that joins its bottom plate to them.
With the bottom plate held at vss until the gate was up (note 25), that
switch and the hold conducted together for a moment, and the joined level
of the plates fell 47, 86 and 101 mV below the tracked CM at 0.3, 0.9 and
1.5 V (ff; a copy of the function deck with the plates saved). The held
output CM under mismatch read 23.05 mV at ff (sample 2) and 15.77 mV at ss
(sample 8) against the 15 mV row (``function``, 10 samples). Joining the
bottom plate at once, as in attempt 1, made the bootstrap collapse at
+0.35 V: the top plate rose above vdd before the gate, its 5 V pfet
returned the charge to vdd, and the gain deck held 0.084 V instead of
0.70 V. A stronger gate-detect inverter and a standard-Vt joining switch
left -23 to -64 mV and 19.7 mV at ff. Sixteen more tail replicas in the
bias changed nothing (19.6 mV), so the spread did not come from there.

S_sh is off while the plates track, so it needs no boost: it is now a
10/0.15 LVT nfet beside a 10/0.15 pfet, whose channel charges move the
joined level in opposite directions as the CM changes. The differential
error spread under mismatch fell back from 3.7 to 2.4 mV (sigma, ff).
The plate compensation is now 4.75 um a side (3.5 um before), which lifts
the amplifier input CM in hold by 27 to 46 mV at tt and 30 to 56 mV at ff
(plates saved in a copy of the function deck) and lowers the held output
CM at ff, where it is highest: ``hold_cm`` now reads 3.52, 3.74 and 6.82 mV
at tt, ss and ff (``signoff run``; 2.26, 5.25 and 11.18 mV before).

Under mismatch the row still misses: 14.49, 16.25 and 14.59 mV at tt, ss
and ff. The landed circuits of c411deb, run with the same merged OTA and
CMFB netlists, read 17.13 mV at ff (5.96 to 12.49 mV, sigma 2.42, while the
extracted fingers drew their mismatch one by one). The merged netlists give
each device the schematic's draw, and under them the output CM spread is
about 3.2 to 4.4 mV (sigma) whatever the track path. More replicas in the
bias do not reach it: 32 tail copies left ff at 19.58 mV, and 8 vbcm copies
moved the miss from ss to ff (12.51 and 16.33 mV); the bias is unchanged.
The row stays pending until the CMFB loop has more gain.

27. Model of the bootstrapped path
----------------------------------

The model first took the path's resistances from an AC run of the held path
at each level with each gate at the boost that a refresh at that level
leaves (``benches/model_boost.spice``). Its track HD3 then differed from the
transistors by 12.05 dB at tt (0.9 V CM: -97.5 against -88.6 dB, before
the hold pair of S_in was turned round; note 24), and by 10.99 dB after
(1.5 V CM: -102.7 against -113.6 dB). A probe of the transistor track deck
showed why: a gate refreshed once follows its side with a slope of -0.046
V/V (mux, tt, 0.9 V CM), while the boost of a refresh at each level falls
with -0.10 V/V. The gate follows its side through the bootstrap capacitor
and shares each move with the fixed capacitance of the gate node.

Each path row now also holds, per side, the boost of each switch after a
refresh at the level, the share of a move that its gate does not follow
(from the real part of the gate's response when the input, mux node and
plate move together in the AC run), and the change of its conductance per
volt of gate drive (from the same AC run with every boost 20 mV higher). In
track the model refreshes each gate at the level where the phase starts,
moves it by the integral of the follow share, and corrects the table
conductance by the slope times the gate's distance from the table's boost.
The model's track record starts at the phase of the sine at which the
transistor deck ends its refresh (100 ns). A hand-edited copy of the model
bench, refreshed at the deck's level for each CM, gave -98.92, -112.75 and
-114.12 dB against -98.87, -112.41 and -113.64 dB (tt). With 0.5 pF
bootstrap capacitors the model read -79.8 dB at ff and 0.3 V CM against
-86.1 dB: its path tables, with no change of the gate at all, already gave
-80.7 dB there, where the top-plate pfet conducts (note 24). With 1 pF the
same comparison is -98.62 against -98.70 dB.

In ``signoff run`` the HD3 cross-check reads 2.32, 5.51 and 1.22 dB at tt,
ss and ff and the largest-harmonic one 3.34, 5.51 and 1.22 dB. At 0.3 V CM,
where the harmonics are largest (about -99 dB), model and transistors agree
within 0.7 dB at every corner. At 0.9 and 1.5 V both are near -112 to
-122 dB, and at ss the model is 4.6 and 5.5 dB below the transistors. A
tighter time step (0.05 ns) and reltol of 1e-5 moved the transistor figure
at ss and 0.9 V by 0.7 dB, and a 5 V pfet of twice the width between top
plate and gate by 0.3 dB, so neither the deck nor the gate's lag sets it.
Without the conductance slope the model reads -114.9 dB there. An AC probe
of the held path at ss (0.9 and 1.5 V, 2.2998 MHz, all three nodes of one
side driven together) gives the mux gate's response as 0.973 - j6.6e-4 and
S_in's as 0.976 - j5.6e-4: the gates lag their side by about 46 ps, a
quadrature drive error of 0.26 mV at full swing, too small to explain the
gap. Both rows stay pending with these three attempts. With the track deck's
step cap at 0.5 ns (doc/cpu_time.rst, section 8) the clean-clone CI run of
39c859c reads 1.94, 5.30 and 1.15 dB for HD3 and 3.00 (2.999), 5.30 and
1.15 dB for the largest harmonic at tt, ss and ff.

28. Model bench on the one-sided S_in fault
-------------------------------------------

The planted fault ``s_in_unboosted_p`` (the positive S_in's gate on phi1)
gave no SFDR at ss in the clean-clone CI of e174294: the model bench stopped
in its hold decks. Cause: the static hold deck found its operating points at
trim codes 31 and 33 by moving the code pins with alter between operating
points of one deck. At ss and 0 C no operating point of that deck converges
by plain Newton iteration; gmin or source stepping finds each one. On the
patched copy, whose hold state is the same at DC (S_in is off in hold with
either gate), stepping failed at code 33 after 5 minutes, with a singular
matrix and every node of the trim DAC at NaN (``signoff sim
signoff/rinth.toml model --corner ss`` on a patched copy). A deck of its own
for each code, with the code as a parameter, converged on the patched copy in
4 s but not on the circuit as drawn (code 33, no convergence in 5 minutes).
A DC sweep of the bit-0 pin (code 32 to 33) converged on both, in 73 and
353 s; 100 gmin and source steps, or 1000 Newton iterations, did not help.

Fix: both ways run side by side (``model_hold::trim_operating_points``), the
first converged point of each code is kept, and the decks still running are
ended once both codes have one. Where both converge they give the same point
(161.484 uV at code 31, ss). A point whose differential output and summing
nodes differ by more than 1 uV, which the bench's DC paths join, is taken as
unconverged: the alter sequence run with KLU had returned such a point at
code 31 (4.85 mV against -0.79 mV) with exit status 0, and a deck started
from the code-32 node voltages returned two, after its stepping failed. With the fix the trim points take 19 s
on the circuit and 5 s on the patched copy at ss, and the patched copy reads
an SFDR of 28.95 dB at ss (model bench on a patched copy, schematic path;
27.5 dB at tt; ff was not run by hand, only in the sign-off run).

29. Bias start-up with the vbp bypass
-------------------------------------

With the 20 pF bypass of note 16 and the replica copies of note 22, the
reference reached 5 % of its final current 9.59 us after a 1 us supply ramp
at ss and 0 C, against a budget of 5 us (``signoff sim signoff/rinth.toml
startup --corner ss``). Both injectors fed their current into nref. That
current raised nref and turned ``xsu_dn`` on, so su settled where the
injected current balanced the pull-up, and the two injectors gave only 0.24
and 0.06 uA. vbp fell from 1.69 to 0.77 V in the 6 us after the ramp before
the core took over, and the core then slewed the bypass on its own current
for the last 3.6 us. These traces, and every attempt below, come from a copy
of the ``startup`` deck as ``signoff sim`` writes it, with the start-up
nodes saved and the bias block replaced, run with a 1 us ramp at tt (0, 27
and 100 C) and at ss and ff (0 and 100 C). All figures of this note are from
the schematic bias with the extracted OTA and CMFB.

The following table gives each attempt with the slowest of the seven
start-ups, the highest reference current during start-up as a share of the
final one, and su in the operating point.

.. list-table::
   :header-rows: 1

   * - Start-up
     - Slowest start-up (us)
     - Peak current / final
     - su settled (mV)
   * - As drawn, injectors into nref, ``xsu_dn`` 4/2, vbp injector 2/2
     - 9.59 (ss, 0 C)
     - 1.00
     - 4.3 to 6.9
   * - Injectors into nref, ``xsu_dn`` 0.8/2
     - no start at ss, 0 C (0.9 uA), 3.59 elsewhere
     - 1.00 where it started
     - 28 to 41 where it started
   * - Injectors to vss, vbp injector 0.42/1, vbpc injector 0.42/2
     - 1.62 (ss, 100 C)
     - 1.00
     - 4.3 to 6.9
   * - The same with ``xsu_dn`` 0.5/4
     - 1.16 (ss, 0 C)
     - 1.86
     - 115 to 405, reference 213 ppm high at tt, 0 C
   * - The same with ``xsu_dn`` 0.8/2
     - 1.28 (ss, 100 C)
     - 1.03
     - 28 to 41, 13 pA through the vbp injector at ff, 100 C
   * - Injectors to vss, vbp injector 0.42/2
     - 2.28 (ss, 100 C)
     - 1.00
     - 4.3 to 6.9
   * - Injectors to vss, vbp injector 2/1
     - 1.52 (ss, 100 C)
     - 8.96, 4.5 mA from the supply
     - 4.3 to 6.9
   * - Injectors to vss, vbp injector 1/1
     - 0.96 (ss, 0 C)
     - 1.56
     - 4.3 to 6.9
   * - The same with the vbpc injector 0.42/4
     - 1.56 (ss, 100 C)
     - 7.12, 3.9 mA from the supply
     - 4.3 to 6.9
   * - The same with the vbpc injector 0.42/1 (fix)
     - 0.89 (ff, 100 C)
     - 1.31
     - 4.3 to 6.9

A weaker ``xsu_dn`` moves the trip point towards the final current and
speeds the start-up, but then su no longer falls far enough in the operating
point, and at tt and 0 C the leftover injector current moved the reference.

Fix: both injectors now sink to vss. The vbp injector is 1/1 (about 90 uA
at its peak) and the vbpc injector 0.42/1 (about 25 uA), and the pull-up and
``xsu_dn`` are unchanged. Only the core's own current now flows in nref, so
``xsu_dn`` senses the established branch current, and the injectors charge
the bypass until the core carries more than the pull-up (0.4 to 0.8 uA).
The vbpc injector brings the cascodes into conduction before vbp is down,
which trips ``xsu_dn`` before vbp overshoots. The following table gives the
start-up on a 1 us ramp before and after (``signoff sim signoff/rinth.toml
startup --corner tt,ss,ff``, and ``--corner tt --at temp=27`` for 27 C). A
figure of 0 means that the reference was within 5 % when the ramp ended.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C, before (us)
     - 0 C, after (us)
     - 100 C, before (us)
     - 100 C, after (us)
   * - tt, 1.80 V (27 C: 6.92 before, 0 after)
     - 7.26
     - 0.48
     - 6.15
     - 0.85
   * - ss, 1.71 V
     - 9.59
     - 0.75
     - 7.82
     - 0.79
   * - ff, 1.89 V
     - 5.67
     - 0
     - 4.97
     - 0.89

With the 1 ms ramp the reference is within 5 % before the ramp ends at every
corner, before and after (0 us in the same runs). At ss and 0 C it enters the
band 817.8 us into the ramp, against 909.5 us before. Five mismatch samples at
each corner at 0 and 100 C read 0 to 0.96 us (``signoff sim
signoff/rinth.toml startup --corner ss --samples 5 --at temp=0 --at
ramp_time=1e-6``, and likewise for tt, ff and 100 C). Ramps of 3, 10 and
100 us read at most 0.79 us (hand copies of the deck at tt 27 C, ss and ff).
The supply current peaks at 0.72 mA during start-up at ss and 0 C, where it
settles at 0.51 mA, and never above the 1.00 mA settled draw at ff and
100 C.

The start-up is off in the operating point. An ``.op`` of the hand copy with
the supply at its DC value, before and after, at the seven conditions above
gives the reference 0.34 to 1.49 ppm higher, every bias output within
0.56 uV and the supply current within 1.1 nA. su sits at 4.3 to 6.9 mV and
the injectors leak at most 3.9 and 6.1 pA (ff, 100 C). The following table
gives the neighbouring rows before and after (``signoff sim
signoff/rinth.toml function --corner ss --samples 0``, ``settling --corner
ss``, ``ota --corner ss`` and ``power --corner tt``).

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - ``hold_cm`` at ss (mV)
     - 3.7368
     - 3.7368
   * - ``function`` error at ss (mV)
     - 0.7619
     - 0.7623
   * - ``settling`` at ss and 0 C (ns)
     - 59.98
     - 59.98
   * - ``ota_gbw`` at ss and 100 C (MHz)
     - 82.926
     - 82.926
   * - ``ota_margin`` at ss and 100 C (deg)
     - 79.835
     - 79.835
   * - ``power`` at tt (mW)
     - 1.5168
     - 1.5168

The power-up bench (``make powerup``) and the mismatch samples of the
function bench were not run again.

30. Output common mode under mismatch and the CMFB loop
-------------------------------------------------------

The held output CM under mismatch read 14.49, 16.25 and 14.59 mV at tt, ss
and ff (clean-clone CI of 39c859c, merged extracted OTA and CMFB), against
the 15 mV row and a 10 mV target before the core is drawn further. The
stability bench gave a CM loop gain at 10 kHz of 26.4 dB in hold at tt and
0 C and 23.2 dB at ff and 100 C (``stability --corner tt`` and ``--corner
ff`` on the circuits of 18f43c9).

Three causes were found, each with its own fix. Every figure below is the
worst of 10 mismatch samples of ``signoff sim signoff/rinth.toml function
--corner C --samples 10``, with the OTA and CMFB extracted and merged, unless
it says otherwise.

1. The OTA tail is 30 copies of a 24/4 finger, written with ``m=30``. The
   kit scales a device's threshold mismatch by 1/sqrt(l w mult), and the
   copies of an ``m`` instance share one draw, so the tail drew the mismatch
   of one finger, not of the 30 fingers that are drawn. The tail now carries
   ``mult=30`` beside ``m=30``, as the trim DAC's units already did, and
   ``scripts/merge_fingers.tcl`` keeps a schematic device's ``mult`` in the
   merged netlist. This corrects the simulation, not the circuit: the worst
   sample fell from 16.25 to 10.26 mV at ss and from 14.59 to 12.53 mV at ff.
2. A copy of the function deck at ff run for 20 periods showed cmc within
   0.05 mV of vbcm in hold, while the output CM settled at 7.4 mV above vcm.
   So the OTA's currents balance, and the error is the charge on the sense
   capacitors: in steady clocking the refresh forces the sense capacitors
   to the refresh capacitor's voltage, and every charge that the refresh
   switches inject on the cmc side lands there as that charge over Cr. Cr
   is now four 50 fF units a side instead of one. With the schematic CMFB,
   ff's nominal held CM fell from 12.9 to 5.8 mV. Under mismatch, two units
   a side gave 8.29, 9.58 and 8.63 mV at tt, ss and ff, and four units
   gave 4.53, 5.29 and 6.06 mV, because the threshold spread of the 1/0.15
   switches sets most of the remaining spread. Four units cost settling
   time: 66.11 ns at ss and 0 C against 59.98 ns before and 61.36 ns with
   two units (``settling --corner ss``). Sense capacitors of two units with
   four refresh units failed the CMFB's own row (-2.37 mV at tt, 0 C).
3. A current mismatch δI at the output nodes gives a CM error of about
   δI/gm_c, where gm_c is the sink transconductance that cmc controls. The
   loop gain does not divide it further, because the sense capacitors, not
   an amplifier, set cmc. Every sink finger is now on cmc (four a side
   instead of three), the vbn finger and its replica are gone, and the
   worst sample fell from 10.26 to 9.69 mV at ss and from 12.53 to 11.04 mV
   at ff (with fix 1, one refresh unit).

The CM loop gain in hold is held near 25 dB by the summing nodes, which
float in hold and follow the output CM through Cf. The tail's output
conductance then loads the output CM. A copy of the stability deck in the
track state, with the summing nodes held at vcm, gave 58.2 dB at 10 kHz
against 26.4 dB in hold (tt, 0 C). With every sink finger on cmc and four
refresh units it reads 26.1 to 29.6 dB in hold, its unity-gain frequency
18.3 to 23.0 MHz against 13.5 to 13.9 MHz, and its phase margin 96.5 to
103.8 degrees (``stability --corner tt,ss,ff`` on the circuits of 762d312,
0 and 100 C). Raising the loop gain
further would need the summing-node CM held in hold, which the input CM
cancellation forbids, or a tail of higher output resistance, which the
0.2 V of tail headroom does not allow.

With the three fixes the sixteen vbtail replicas were more than the CM
needed. Eight copies read 4.53, 5.29 and 6.06 mV at tt, ss and ff (6.01 mV
with sixteen) and save 80 uA. The row ``hold_cm_mismatch`` now holds the
10 mV target.

The CMFB's own bench (``benches/cmfb.sp``) loaded cmc with six sink gates,
as the OTA had three cmc fingers a side. It now carries all eight, and its
row reads -1.47 mV at tt and 0 C, the worst case, against -1.60 mV with six
(``signoff run signoff/cmfb.toml``, extracted CMFB); the phi2 wire beside
cmc still moves it to -3.14 to -3.84 mV.

31. Supply ripple on the held output
------------------------------------

``benches/psrr.sp`` holds channel 0 at a constant input (0.4 V differential
at 0.9 V CM through 1 kOhm a side, parameter ``vdiff``) with the phases
running, and turns ``vsupply`` into a 10 mV sine at 1 MHz by ``alter`` before
the transient. It runs twice in one session, without and with the ripple,
and reads the held differential output and the held output common mode at
195 ns of 30 periods from 995 ns. Only the difference of the two runs is
fitted, because the held common mode is still settling from the release of
reset by 0.5 to 4 mV over those samples, and not along a straight line. The
ripple is a fifth of the sample rate, so the held samples repeat every five
periods. The difference is fitted by least squares to an offset, a ramp and
a 1 MHz sine, whose amplitude is printed (``held_ripple_uv``,
``cm_ripple_uv``). Half the peak-to-peak of five samples a period would read
0.81 to 0.95 of that amplitude, depending on where they fall. The samples
scatter about the fit by 0.02 to 5 uV rms, more with the larger output, and
the fit over 30 samples reads the amplitude to about 1 uV. The supply node
carries the full 10 mV (``vdd_ripple_mv``). No row gates the figures.

Every figure below is from ``signoff sim -j 1 signoff/rinth.toml psrr
--corner tt``, with ``--schematic`` where the table says schematic and
``--at vdiff=0`` for the 0 V input. On older commits the run was made in a
scratch worktree of the commit, with the deck of this note copied in and its
``[[bench]]`` entry added to that commit's ``rinth.toml``. Nothing was drawn
at 1f495a0. At c88d935 the sign-off command extracted the OTA and CMFB from
their GDS, and on the current circuits (aa1afc6) the merged extracted
netlists were used after ``make control`` and ``make -j 2 layout``. The held
ripple with 0.4 V differential input was as follows (uV, tt):

.. list-table::
   :header-rows: 1

   * - Commit
     - Circuits
     - Held ripple
     - CM ripple
   * - 1f495a0
     - schematic
     - 52.35
     - 137.7
   * - ace78ce
     - schematic
     - 51.20
     - 139.3
   * - 09c9cd9 (merges 4bec065)
     - schematic
     - 29.77
     - 150.6
   * - 816d7eb
     - schematic
     - 29.43
     - 151.6
   * - 01d6641
     - schematic
     - 30.83
     - 143.4
   * - 0e3302f
     - schematic
     - 29.57
     - 85.3
   * - ee44edc
     - schematic
     - 28.55
     - 73.8
   * - aa1afc6
     - schematic
     - 10.65
     - 104.3
   * - aa1afc6
     - extracted OTA and CMFB
     - 12.49
     - 254.6

At 0.4 V two changes moved the figure, and both lowered it. The resized
switches of 4bec065 took it from 51.2 to 29.8 uV, and the bootstrapped track
path of 70dff09 from 28.6 to 10.6 uV (the circuits of 70dff09 and aa1afc6
differ only in comments). From 09c9cd9 to ee44edc, across the vbp bypass
(01d6641), the tail replicas (1becd7e, 0e3302f) and the wire loads
(ee44edc), no commit tested moved it by more than 1.4 uV. On the circuits
before 70dff09 the held tone led vdd at the sampling edge (94 ns) by 73 to
91 degrees (a fit of the samples that the runs print), so it followed the
slope of vdd. That is a current from vdd
through capacitance of the track path into the 1 kOhm sources, whose share
that differs between the sides is sampled. With channel 0 driven through
1 Ohm in place of 1 kOhm (a copy of the deck), 1f495a0 read 12.7 uV instead
of 52.3 uV, while aa1afc6 read 10.7 against 10.6 uV (schematic). The
devices that carried the current were not split further. On the early
circuits the pfets of the mux gates (300 um), S_in (160 um) and S_sh
(240 um) sat in wells at vdd, and the nfet gates were driven from vdd
throughout track. 4bec065 cut those pfets to 60 to 100 um, and 70dff09
removed every pfet from the path and holds the nfet gates on their
bootstrap capacitors in track. What sets the remaining 11 uV, found on the
oldest and the current circuits alike, was not traced, but it does not
depend on the source resistance.

With 0 V differential input the figure rose, because of the drawn OTA. The
held ripple with 0 V input was as follows (uV, tt):

.. list-table::
   :header-rows: 1

   * - Commit
     - Circuits
     - Held ripple
     - CM ripple
   * - 1f495a0
     - schematic
     - 0.58
     - 145.1
   * - c88d935
     - extracted OTA and CMFB
     - 3.47
     - 35.0
   * - aa1afc6
     - schematic
     - 0.34
     - 118.1
   * - aa1afc6
     - extracted OTA, schematic CMFB
     - 2.53
     - 124.2
   * - aa1afc6
     - extracted OTA and CMFB
     - 2.81
     - 262.3

The OTA-only row comes from a copy of ``rinth.toml`` without the CMFB's
layout keys. The drawn OTA turns part of the supply ripple into a
difference, and the drawn CMFB doubles the common-mode ripple of the
current circuits. An earlier measurement gave 1.1 uV at 1f495a0 and 7.3 uV
on the current circuits, but its input and its reading of the tone are not
recorded. This deck does not reproduce either figure at 0.4 V, and at 0 V
it gives a rise of the same order (0.58 to 2.81 uV), which the drawn OTA
explains.

Nothing needs to change. The largest held ripple, 12.5 uV for 10 mV on vdd
with the extracted OTA and CMFB, is about 1/60 of half an LSB of 10 bits
over ±800 mV (0.78 mV), and the common mode is rejected by the differential
ADC. The bench stays a record. Not run: ss and ff, other ripple frequencies
and amplitudes, other input CMs, the extracted layouts of the commits
between c88d935 and aa1afc6, and the OTA and CMFB layouts at 0.4 V on their
own.

On the circuits of 762d312 (note 30: every sink finger on cmc, four refresh
units a side, eight tail replicas) the same deck reads 14.6 uV held and
231 uV of common mode at 0.4 V (``signoff sim signoff/rinth.toml psrr
--corner tt``, OTA and CMFB extracted). On the circuits of de3ee8d (note 32) it reads
10.5 uV held and 244 uV of common mode.

32. OTA output branch at low supply and high temperature
--------------------------------------------------------

At a 1.71 V supply and 100 C the static linearity read 0.132 to 0.135 % of
the span at ff, 0.085 % at tt and 0.054 % at ss against the 0.05 % row, and
the gain error with end points at ±400 mV read -0.502 % at ff (``signoff
sim`` of ``linearity`` and ``gain`` with ``--at vdd=1.71 --at temp=100`` on
the circuits of dbe87a8, OTA and CMFB extracted). The error was a
symmetric compression of the largest outputs. The sign-off corners never
put 1.71 V and 100 C together, and the gain bench took its end points at
±350 mV, where the same run read -0.29 %.

At an output of 1.3 V and a 1.71 V supply the PMOS folding source and its
cascode share 0.41 V. At ff and 100 C their Vdsats were 0.19 and 0.22 V,
so the cascode sat 124 mV below saturation, and the loop gain in hold fell
from 64 dB with the outputs at vcm to 32 dB with them 0.4 V apart. The NMOS
cascodes were 8.6 mV below saturation at an output of 0.5 V at ff, 1.89 V
and 100 C, and 6 mV at 1.71 V on the schematic OTA in the same hold state,
because the self-cascode bias gave the sinks more Vds hot than they need.
The other figures of this paragraph are from the ``headroom`` bench below on
the same circuits.

The topology and the currents of each branch stay. The PMOS cascodes are
200/0.5 in place of 80/1, which takes their Vdsat at ff and 100 C to 0.10 V
with about the same gate area on the folding node. The cascode bias diode
is 12/2 in place of a 6/4, so the folding sources keep 0.07 to 0.10 V above
Vdsat and the cascodes at least 25 mV at 1.3 V. The NMOS cascodes are 40/1
in place of 20/1, and the self-cascode's bottom device 1/1 in place of
0.7/1, which lowers the sinks' Vds. The bias block's cascodes follow the
new densities. The tail replica's cascodes are 16/1, because the lower vbnc
had pulled the replica tail's drain from 0.31 to 0.22 V at tt and 100 C and
moved the output CM of the hold operating point by -5 mV. The lower Vds of
the folding sources raises their output conductance and loaded the folding
nodes; with the drawn layout the OTA's bandwidth at ss and 100 C fell from
83.7 to 81.8 MHz (``signoff run signoff/ota.toml``). The constant-gm
resistor is 16.0 um in place of 16.6 um, which raises every bias current by
5.6 % and takes it to 85.2 MHz.

Other sizes were tried on the schematic OTA in the hold state, before the
bias current was raised, with the static error estimated from the
summing-node voltage over a DC sweep of the output difference. Folding-source
units of 32/1 cut the sources' Vdsat to 0.14 V but gave 80.4 MHz at ss and
100 C against 83.1 MHz with 16/1 units at about the same source margin
(``ota`` bench, 160/0.5 cascodes), from the larger folding-node capacitance.
Cascodes of 160/0.5, 240/0.5 and 120/0.35 gave 0.0096, 0.0104 and 0.0151 %
at ff, 1.71 V and 100 C against 0.0098 % for 200/0.5, and 120/0.35 lost
4 dB of DC gain. A wider cascode bias diode alone moved the margin between the sources
and the cascodes and did not add to it.

The ``headroom`` bench (``scripts/headroom.tcl``) holds the outputs of the
hold state at 0.5 and 1.3 V each way and prints the smallest Vds - Vdsat of
the folding sources, the cascodes and the sinks (row ``ota_headroom``, 0 mV
or more at 1.71 and 1.89 V, 0 and 100 C, every corner). In the clean-clone
CI run of de3ee8d it reads 25.4 mV at worst (ff, 1.71 V, 100 C, the PMOS
cascode), linearity at 1.71 V and 100 C 0.0139 % at worst (ff, 1.5 V CM),
gain error -0.129 % (ff), and at the sign-off corners linearity 0.0026 %
and the model's SFDR 87.8 dB at worst, against 0.0104 % and 79.37 dB
before. The gain bench and the model's gain record now take their end
points at ±400 mV. The costs are the supply power, 1.420 mW at tt against
1.346 mW, and the loop gain in hold, 60.3 to 62.3 dB against 65.1 to
68.1 dB (``stability``, OTA and CMFB extracted), which takes the gain error
at the sign-off corners to -0.080 to -0.090 %.
