Front sample-and-hold: datasheet
================================

The macro is the front sample-and-hold of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2. It
samples a differential input on two 1 pF MIM capacitors while ph1 is high and holds it at the
output while ph2 is high, with a gain of one. In hold each capacitor is flipped around a
three-stage, fully differential OTA, so the held value does not depend on a capacitor ratio.

The OTA is compensated by damping-factor control (DFCFC). A small inverting stage (gm4) with its
capacitor Cm2 sets the damping of the non-dominant poles. gm4 drifts with process and temperature,
so it is built of switched unit cells and set by three static trim pins, and a tester procedure
picks the code in production. Each trim step adds two DFC units per side, gm4 = (16 + 2 code)
units, and code 3 is the default.

The macro is built from sg13_lv transistors, cap_cmim capacitors and rppd resistors. Three leaf
blocks are drawn, the OTA core (layout/ota.py), the bootstrapped switch (layout/bootsw.py) and the
sampling capacitors with their summing-node resets (layout/fa_caps.py), and their extracted
netlists are simulated in every row. The other blocks (clock buffer, bias and the two
common-mode loops) are simulated from their schematics, and the routes between blocks carry
estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - 1.2 Vpp differential full scale, common mode vdd/2, from 50 ohm per side
   * - outp, outn
     - output
     - held differential output into 2 pF per side, common mode vdd/2
   * - ph1
     - input
     - track phase, active high
   * - ph1a
     - input
     - advanced copy of ph1, falls 0.5 ns before ph1 (bottom-plate sampling)
   * - ph2
     - input
     - hold phase, active high, at least 1 ns of non-overlap with ph1 on both edges
   * - iref
     - input
     - 10 uA reference current into the pin
   * - trim0, trim1, trim2
     - input
     - static gm4 trim code (trim0 is the least significant bit), CMOS levels, default code 3

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Sample rate
     - 20 MS/s (the trim procedure also runs it at 5, 26 and 32 MS/s)
   * - Clocks
     - ph1 and ph2 each high for 24 ns of the 50 ns period with 1 ns gaps, 150 ps edges
   * - Input
     - up to 1.2 Vpp differential, common mode vdd/2, 50 ohm source per side
   * - Load
     - 2 pF per output to vss
   * - Reference
     - 10 uA, from a source of at least 1 Mohm

The figures are signed off at five corners, in which process, supply, temperature and the
passives move together:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 85 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best case

The crossings of these ranges (slow transistors at the high supply, fast ones at the low supply,
passives against transistors) are run on the block benches and reported in doc/crossings.rst.

Main figures
------------

The main figure is the error at the end of hold for a 1 V differential step, which must stay
within 0.1% of each 0.5 V level (0.5 mV) at every corner after trim, static gain error included.
The table gives what sets it, from the hold bench of the run named under Results (default code,
schematic blocks with the OTA, bootsw and fa_caps extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Slewing, 1 V step (ns)
     - 0.51
     - 0.85
     - 0.83
     - 0.34
     - 0.36
   * - Settling to 0.1% from the hold edge (ns, in a 24 ns hold)
     - 9.2
     - 10.5
     - 10.7
     - 9.0
     - 11.5
   * - Output left from the previous level at the end of track (mV)
     - 0.001
     - 0.54
     - 0.002
     - 0.001
     - 0.000
   * - Held offset at 5 MS/s, no mismatch (uV)
     - 7.7
     - 6.3
     - 6.2
     - 9.4
     - 9.2
   * - Gain error at 5 MS/s (%)
     - -0.0104
     - -0.014
     - -0.025
     - -0.0063
     - -0.014

Results
-------

Every figure below comes from the CI run of commit ad7d2f3: .ci/run whole on a clean clone in a
fresh temporary folder with CI=true and an empty HOME, on the 8-core machine, which took 21 min
and exited 0, with `signoff run` on signoff/ota.toml, signoff/bootsw.toml and
signoff/fa_caps.toml (each SIGNOFF PASS) and signoff/sha.toml (SIGNOFF OPEN: every row met or
standing in signoff/pending, both planted faults caught, the lock check passed). The tables are
generated by doc/datasheet_tables.py (`make datasheet RUN=...`). The source column says what was
simulated: "schematic blocks, OTA, BOOTSW, FA_CAPS extracted" for the sample-and-hold rows,
"extracted layout" for a drawn block alone and "model" for the model's rows. Signoff's own tables
label the mixed rows "schematic".

.. include:: datasheet_results.rst
   :start-after: .. results-begin
   :end-before: .. results-end

In this run one row of the specification is not met:

* The tester's pick lies two codes from the code of least 20 MS/s error at tt (trim_code, at most
  one): the tester picks code 2, the exhaustive sweep code 0. At the other corners the two agree.
  See Trim.

The model's 0.1% settling time now agrees with the transistors within 8.5% at every corner
(model_agreement). The tester's pick lies inside the range at tt and ss_hot (code 2) and at an end
at ss_cold (7), ff_cold and ff_hot (0), which our own row trim_pick shows. The output noise in hold
at 85 C is 239.7 uVrms at worst (ff, code 1), under its 250 uVrms limit. The 40 MS/s stretch row
is met at four corners and missed at ss_cold (0.26% against 0.1%); it gates nothing.

The SFDR near Nyquist, from the model, is 95.4 dB at worst (ss_cold) against 66 dB. The planted
bootstrap-capacitor fault, drawn and extracted into the switch, takes it to 0.007 to 36.2 dB at the
five corners (signoff's fault run, model), so the sfdr row catches it at every corner.

Trim
----

The trim code is picked on a tester by the procedure of trim/procedure.py. The procedure judges the size of the residue at three rates, so a ringing
residue that crosses zero at 20 MS/s cannot win.

1. Drive alternate full-scale levels, +0.6 V and -0.6 V differential, through the normal input
   path. Hold each level at 5 MS/s with the default code 3. These held values are the settled
   reference of each level, whatever the code, because Cm2 blocks gm4 at DC.
2. For each code from 0 to 7, hold both levels at 20, 26 and 32 MS/s. The clocks keep their 1 ns
   gaps and the 0.5 ns advance of ph1a at every rate.
3. Take each level, rate and code, and each 5 MS/s reference, as the mean of at least 1000 held
   samples, with its standard error (sample standard deviation over the square root of the count).
4. For each code, take the worst absolute difference between a fast held value and the reference
   of the same level, over the three rates and both levels.
5. Pick the code of least worst difference. A code c is tied with that code b when
   d_c - d_b <= 2 sqrt(se_c^2 + se_b^2), with se the standard error of each worst difference. If
   code 3 is tied it is kept, else the tied code of least difference is taken.
6. Apply the picked code to trim2, trim1 and trim0 (trim0 is the least significant bit).

The trim bench (benches/trim.py) runs the same procedure on the transistors at each corner, with one
noiseless held value for each level, rate and code and a tie band of twice the bench's numerical
resolution (the default code rerun at half the maximum time step). It also compares every code's
20 MS/s held values with the ideal input, which is the exhaustive sweep that the pick is judged
against. The picks, the exhaustive best and every code's figures from the run are below.

.. include:: datasheet_results.rst
   :start-after: .. trim-begin
   :end-before: .. trim-end

.. figure:: trim_curve.png

   The trim curve at every corner: the tester's worst difference and the 20 MS/s error against the
   ideal input for each code, with the tester's pick (circle) and the exhaustive best (square).
   CI run of ad7d2f3 (sha/spec/trim/CORNER/command.log), schematic blocks with the OTA, bootsw and
   fa_caps extracted.

With stage 1 faster and node 4 equalised in track, the tester's worst difference has an inside
minimum at tt and ss_hot (code 2). The 20 MS/s error against the ideal input still holds the static
gain error of each level (at tt -73 uV on +0.6 V and +58 uV on -0.6 V), and the 20 MS/s residue
changes by 4 to 14 uV a code, so the least damped code cancels the most of it and is the exhaustive
best at tt, two codes from the pick. At ss_cold the tester's difference still falls toward code 7,
and at ff_cold and ff_hot toward code 0 (doc/failures.rst, "Trim pick against the exhaustive sweep
once the tester sees damping").

Power
-----

The supply power is measured by the power bench at 20 MS/s and code 7, which has the most DFC
units switched on and so bounds every code. It is the power drawn from vdd, which feeds the OTA,
the bias, the clock buffer and the bootstrapped switches. The bench's clock and reference sources
are not counted.

.. include:: datasheet_results.rst
   :start-after: .. power-begin
   :end-before: .. power-end

Noise
-----

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the output
noise is an estimate from .noise analyses. The hold part is the output noise of the frozen hold
state at every code from 1 to 6, integrated over the band given, and the figure takes the
noisiest code, because the tester may pick any of them (the least damped code, 1, is the noisiest
at every corner). The sampled part is the noise across
the sampling capacitors in the frozen track state (kT/C with the reset and input switches and the
50 ohm sources), which the flip-around circuit carries to the output. The two add in power. The
sampled part is an upper estimate, because the frozen track state reports the voltage across Cs
rather than the charge held on the summing node when ph1a opens the reset switch.
At 85 C the two slow corners differ only in name, and so do the two fast ones.

.. include:: datasheet_results.rst
   :start-after: .. noise-begin
   :end-before: .. noise-end

Area
----

The drawn blocks' areas are those that signoff reports for each drawn cell in the same CI run
(signoff/ota.toml, signoff/bootsw.toml and signoff/fa_caps.toml, each with its DRC and LVS
result). The clock buffer, the bias and the common-mode loops are not drawn, and their area is an
estimate from their device sizes in circuits/ at the drawn blocks' density. The routes between
the blocks are not counted.

.. include:: datasheet_results.rst
   :start-after: .. area-begin
   :end-before: .. area-end

Model
-----

model/ is a Python model of the settling and of the sampling switch. Its parameters come from
block simulations at the same corner, made by the model bench (benches/model.py) at the default
code: the loop gain in hold (Middlebrook double injection), the OTA's open-loop gain and the
feedback factor from the two, a DC sweep of the amplifier's held output against level in the hold
state, an operating point of that sweep at the held level of the step, the load that the
neighbours put on the outputs and the stage-1 outputs with the OTA left out, the hold .noise, the
offset as the hold's own response with no input, Cs, the reset switch, the delay from the hold
edge to the flip switch's turn-on, and the input switch's on-resistance at seven levels from a
short transient with clkbuf running (a DC sweep would leave the bootstrap capacitor open).

The operating point gives each half of the OTA as the four nodes of eq. 7 of "High-Speed
Three-Stage Operational Transconductance Amplifiers for Switched-Capacitor Circuits" (Section
III.A): the stage-1 output, o2, node 4 of the DFC and the output, each with its transconductance,
conductance and capacitance, and the push-pull stage's pull-up, whose feedforward from the other
stage-1 output eq. 7 leaves out. The held step slews at Itail1/(2 Cm1) per side and then follows
the closed loop of these equations with beta, which carries the dominant pole (beta gm1/Cm1), the
non-dominant pair of eqs. 8 and 9 and the DFC doublet. The held level comes from the DC sweep, the
offset's response is added, and the worse of the two signs is taken. The bench prints the pair's
damping factor and natural frequency with the pull-up included and as eqs. 8 and 9 give them, the
doublet's zero gm2 gm3/(gmp Cm2 (1 + gm4 ro4)) and the output pole beside it, and how far beta A
lies from the measured loop gain at its crossover.

The SFDR comes from a coherent 4096-point record at 20 MS/s of a full-scale (1.2 Vpp) sine at bin
2047, each side sampled through the input switch's level-dependent on-resistance, each held value
then settling as above through the amplifier's level-dependent held output. The figures of the
model, and of the transistor step that the bench runs itself:

.. include:: datasheet_results.rst
   :start-after: .. model-begin
   :end-before: .. model-end

In this run the model agrees with the transistors within 8.5% at every corner (2.1% at ss_cold
to 8.5% at tt). Both steps still reach the 0.5 mV band near the end of a small pole-zero tail, so
each change of the netlists moves this figure by a few percent: on the previous loop it was 13.8%
at tt and 42.7% at ss_cold, and the cmfb23 share capacitors of this cut alone moved the model's
step at tt from 8.09 to 9.99 ns while the transistors' stayed at 9.2 ns, for a reason not traced
(doc/failures.rst, "Model agreement with stage 1 at 1.5 times its current").

Plots
-----

The plots are made by the scripts in doc/plots (`make plots RUN=...`). Each names its run and its
data in a footnote.

.. figure:: held_step.png

   Error of the last +0.5 V held level of the 1 V step at 20 MS/s, against time from the hold
   edge (ph2 rising through vdd/2), at tt and ss_hot with the default code, and the 0.1% band.
   CI run of ad7d2f3, hold bench (sha/spec/hold/CORNER/hold20.txt), schematic blocks with the OTA, bootsw and fa_caps
   extracted.

.. figure:: loop_gain.png

   Flip-around loop gain in hold at tt for every trim code, from the Middlebrook double injection
   of the loop bench, with each code's phase margin and crossover. Below a few MHz the loop runs
   through the bench's DC-state paths, so the plot starts at 1 MHz. CI run of ad7d2f3
   (sha/spec/loop/tt), schematic blocks with the OTA, bootsw and fa_caps extracted.

.. figure:: noise_density.png

   Differential output noise density in hold at tt and 85 C, at code 1, the noisiest of the codes
   the tester may pick, with the five largest device groups of the noise bench. It is the hold part
   of the noise estimate only. CI run of ad7d2f3 (sha/spec/noise/tt_temp_85), schematic blocks with the OTA, bootsw and fa_caps extracted.

.. figure:: ota_layout.png

   The drawn OTA core (layout/ota.py, picture by layout/png.py): two mirror-image halves about the
   vertical axis. The picture was drawn from the layout that the CI run of ad7d2f3 extracted and
   signed off.

.. figure:: model_spectrum.png

   The model's output spectrum for a full-scale sine at bin 2047 of a 4096-point record at
   20 MS/s, at tt, relative to the fundamental. CI run of ad7d2f3 (sha/spec/model/tt/spectrum.txt),
   model with its parameters from block simulations of schematic blocks with the OTA, bootsw and fa_caps extracted.
