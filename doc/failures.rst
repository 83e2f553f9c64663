Design failures
===============

Each entry is a failure met while building the sample-and-hold, with its cause and the fix. Every
figure comes from the schematic (no layout is extracted yet). A bench named alone is
`signoff sim signoff/sha.toml BENCH --corner CORNER`; a block bench is
`python3 -m sizing.sim benches/blocks/NAME.spice --corner CORNER`. Figures given as the present
state come from the whole run on commit e7c7fed, whose numbers the README gives.

Input common mode too high for ss_hot
-------------------------------------

What failed: with vcmi at the input replica's Vgs plus 0.2 V, the OTA block bench gave 71.9 dB of
DC gain at ss_hot, under the 72 dB row.

Cause: the stage-1 drains sit at vref1, so a higher input common mode leaves the input pair at
its Vdsat edge when the NMOS threshold falls at 85 C.

Fix: the level shift under the vcmi replica is 0.12 V (9.6 kohm at 12.5 uA). vcmi is now 0.57 V
at tt (loop bench operating point), and the ol bench gives 83.6 dB at tt and 77.0 dB at ss_hot.

Miller capacitor too small at ff_cold
-------------------------------------

What failed: with Cm1 at 0.8 pF and gm1 raised to 1.2 mS, the open-loop phase margin at ff_cold
was 50 degrees in the OTA block bench.

Cause: the unity-gain frequency rose with gm1 while the non-dominant poles did not move.

Fix: Cm1 is 1.0 pF. The per-side slew rate falls from 156 to 125 V/us (hand figure, Itail1/(2 Cm1)),
and the hold bench still settles at tt (slewing_ns 1.6). The ol bench gives 58.9 degrees at ff_cold.

One gigaohm lost to gate leakage
--------------------------------

What failed: the ol bench's operating point put o1 at 0.33 V while its hold transient settled at
0.55 V, a difference of 213 mV against the 10 mV row.

Cause: the DC state of cm1 came through 1 Gohm, and the gate leakage of the stage-1 loads (about
0.2 nA) moved cm1 by 200 mV through it. The bootstrapped gates and the cmfb23 control node moved
by 230 mV and 45 mV for the same reason.

Fix: the control nodes and the bootstrapped gates take 10 Mohm (benches/common/sha_state.spice).
The summing nodes keep 1 Gohm, because their pole must stay far below the 1 kHz edge of the noise
band. At ff_hot the leakage on cm1 is 0.7 nA (operating point of the ol bench), and 10 Mohm still
left the ol bench 13.3 mV from its transient, so the control paths are now 3.3 Mohm. Their 2 us time
constant is still eight times the 273 ns check transient. The four op_error_mv rows now lie within
9.0 mV at every corner (worst: ol at ff_hot).

Inductors in place of the DC-state resistors
--------------------------------------------

What failed: 1 GH inductors, which are exact at DC and noiseless, stopped every hold transient at
its first step ("timestep too small", at node iref). The gate paths of the track state, left in
the hold state, also forced the off switches on.

Cause: the stiff inductors, and a bench error: a path that only holds in track was active in
hold.

Fix: resistors again, as above, and each bootstrapped-gate path is opened (1e15 ohm) in the state
where its switch is off, by the fixture's track parameter.

Stage 2 off in the operating point
----------------------------------

What failed: the cmloop bench's operating point had o1 at vdd, stage 2 off and the outputs at
0 V, while its hold transient ran normally.

Cause: the stage-2 tail reference sat under a replica of the stage-2 pair gated by o1. With o1
high the replica is off, the reference carries nothing and stage 2 has no tail: a DC state of the
circuit that the solver found, and that a slow power-up could find too.

Fix: the stage-2 reference is a plain diode. The cmloop bench now converges to the transient's
state within 3.0 mV at tt and 7.9 mV at ff_cold.

Noise sensing that stopped the hold operating point
---------------------------------------------------

What failed: the noise bench's hold operating point did not converge (gmin and source stepping
failed), and the transient operating point landed in a state with stage 1 starved.

Cause: the two VCVS that sense the voltage across the sampling capacitors, although they draw no
current, changed the solver's path enough to lose the hold state.

Fix: their gain is the fixture's track parameter, so they are zero in the hold state and sense
only in the track .noise.

Common-mode loop phase at the low end of the sweep
--------------------------------------------------

What failed: the cmloop post-processing refused the output loop because its phase at 1 kHz was
156 degrees, which read as positive feedback.

Cause: below a few MHz the hold-phase loops run through the benches' DC-state paths and through
the summing nodes' common mode, which a 24 ns hold never reaches. The sign at the sweep's low end
says nothing about the loop in hold.

Fix: the phase margin is 180 degrees plus the phase at crossover taken in (-360, 0], as a
stability analysis takes it. tests/test_loopgain.py checks that a positive-feedback loop gives a
negative margin and that a low-frequency pole leaves the margin alone.

Hold noise over the limit at 85 C
---------------------------------

What failed: the noise bench gives 342 uVrms at tt and 85 C (hold 319, sampled 122) against the
250 uVrms row, and 328 to 362 uVrms at the other corners at 85 C. This is the first recorded
attempt.

Cause: in the hold spectrum of the noise bench at tt and 85 C the output density is about
11 nV/sqrt(Hz) up to 100 MHz, with a rise near the loop's crossover, where the noise budget counted
the input pair alone. The decade from 100 MHz to 1 GHz gives 285 uVrms of the hold part.

Fix: not yet found. The row stays in signoff/pending with its figure.

Bootstrap keeper above vdd for tens of picoseconds
--------------------------------------------------

What failed: the bootsw block bench shows the keeper cascode (XMK) with 1.44 to 1.49 V from drain
to source for 33 to 76 ps at each turn-off. Gate-to-channel voltages stay within a few percent of
vdd.

Cause: while XMK conducts its source is at most vdd less a threshold and its drain is at the input
plus vdd.

Fix: none yet. Moving the keeper to the bottom plate locked the switch on at 0.9 V input.

Output common-mode loop short of 45 degrees at ff_hot
-----------------------------------------------------

What failed: cmloop gives pm23_deg of 31 degrees at ff_hot (1.32 V, 85 C) against the 45 degree
row; the other corners have 50 to 65.

Cause: the output common-mode loop crosses near 60 to 70 MHz, close to the output common-mode
pole, and the loop gain has an under-damped pair near 18 MHz (the phase turns by 180 degrees
there), so lowering the crossover loses phase instead of gaining it.

Attempts, each run with `signoff sim signoff/sha.toml cmloop --corner ff_hot`:

1. 0.3 pF from the cmfb23 control node to vss, to halve the loop gain: 19.6 degrees, and tt fell
   from 50 to 45. Withdrawn.
2. Twice the current in the cmfb23 inverter (320 uA), for a higher cm23 pole: 35.0 degrees, tt
   55.4. Kept.
3. 1, 2 and 3 pF from cm1 to vdd on top of attempt 2, to move the stage-1 loop below the output
   loop: 41.5, 44.0 and 45.4 degrees. With 3 pF the startup bench failed at every corner (error
   of the sixth held sample 84 to 100%), because each refresh then moves cm1 by about 1.5% and the
   stage-1 loop needs hundreds of cycles after power-up. Withdrawn.
4. Four times the inverter current with 2 pF on cm1: 39.6 degrees. Withdrawn.

The row stays in signoff/pending with its figure. The next step is to understand the 18 MHz pair,
which looks like the summing-node common mode feeding the stage-1 tail through Cs.

Summing nodes tied to the plates in the hold state
--------------------------------------------------

What failed: with the summing nodes' DC state taken from the plates' common mode less the sampled
charge, the loop bench lost its operating point at tt, and the output common-mode loop read a gain
of -6600 at 1 Hz.

Cause: that path closes a common-mode loop through Cs at DC (output, plates, summing nodes, input
pair, stage-1 tail), which is positive there. A 24 ns hold never reaches DC, so the real circuit
does not see it.

Fix: the summing nodes take 1 Gohm to vcmi, their reset level, as first built.
