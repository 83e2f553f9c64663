Design failures
===============

Each entry is a failure met while building the sample-and-hold, with its cause and the fix. Each
names the runs behind its figures, and says whether they come from the schematic or from the
extracted OTA layout. A bench named alone is `signoff sim signoff/sha.toml BENCH --corner CORNER`;
a block bench is `signoff sim benches/blocks/crossings.toml NAME --corner CORNER`. Entries from
the first circuit give the figures of the whole run on commit e7c7fed (schematic).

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

What failed: the noise bench gave 326 to 361 uVrms at 85 C against the 250 uVrms row (hold part
304 to 338, sampled part 117 to 127; `signoff sim signoff/sha.toml noise --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at temp=85`, schematic, before the trim range moved). With the
range of 9 plus 3 units a code and the OTA extracted it gives 280 to 314 uVrms (hold 255 to 288),
worst at ff_cold and ff_hot.

Cause: the bench now splits the hold noise by device group. At tt and 85 C the DFC units give
170 uVrms, the stage-2 pair 156, the stage-1 loads 129, the stage-1 pair 113 and stage 3 98. Most
of it lies between 100 MHz and 1 GHz. An AC run with test currents in the same hold state shows
why: the transimpedance from a differential current at o2 to the output rises with frequency and
peaks at 1.55 kohm near 250 MHz, as high as the 2.5 kohm plateau from o1, because above the loop's
crossover the only damping of o2 is gm4 Cm2/(Cm2 + C4) from the DFC stage. So every noise current
at o2 (stage-2 pair and loads, both DFC devices) reaches the output almost as strongly as the input
pair's. The kit's PSP card also scales the thermal noise of every sg13_lv_pmos by 1.85 (fnto in
sg13g2_moslv_parm.lib), and the stage-2 pair, the stage-1 loads and the DFC loads are PMOS.

Attempts, each run with `signoff sim signoff/sha.toml noise --corner tt --at temp=85` and cmloop at
ff_hot, schematic:

1. The first circuit: 342 uVrms (hold 319, sampled 122).
2. Stage 1 and stage 2 at twice the current and width, Cm1 2 pF so that the unit-gain frequency
   stays: 310 uVrms (hold 287). The stage-2 noise did not fall, because the damping factor fell
   with gm2 at a fixed gm4, and the output common-mode loop fell to 22.6 degrees at ff_hot.
   Withdrawn.
3. Stage 1 alone at twice the current and width with Cm1 2 pF: 307 uVrms (hold 283). Both
   common-mode loops lost their margin at ff_hot (-38 and -28 degrees). Withdrawn.

A scan on the same bench with the devices changed in the run folder only (tt, 85 C) gives the
trend of the remaining levers: more damping lowers the noise (319, 293 uVrms hold at codes 3 and 7),
twice the stage-2 current changes nothing (283 and 287 uVrms with and without it, on top of
attempt 3), 15 DFC units with Cm1 2.5 pF (20% less bandwidth) reach 234 uVrms hold. With the
sampled part that is still about 260 uVrms at tt and more at ff, with less settling margin at
ss_hot. The row stays in signoff/pending with its figure. Closing it needs less noise current at
o2 for the same damping (NMOS devices in place of the PMOS ones at o2, or a DFC load of low gm)
rather than more current.

Sampled noise above 2kT/Cs
--------------------------

What failed: the track .noise gives 122 uVrms at tt and 85 C, where 2kT/Cs is 99 uVrms.

Cause: the summing-node reset switches give 78 uVrms each, the 50 ohm sources 29 each and the
input switches about 20 each (per-device spectra of the track .noise). For resistors alone the
voltage across Cs could not exceed kT/Cs per side whatever their values. The reset PMOS is 239 ohm
of the roughly 320 ohm in the sampling loop and the kit scales its channel noise by 1.85, which
gives about 1.28 times kT/Cs in voltage, or 127 uVrms for both sides, close to what the bench
shows. The frozen track state also reports the voltage across Cs, while a sample holds the charge
on the summing node at the instant p1a opens the reset switch, which includes the parasitic
capacitance of the node. Both make the track .noise an upper estimate.

Fix: none in the circuit. The bench's DC-state paths now carry noisy=0, so the estimate holds
only noise that the circuit makes.

Output common-mode loop: the stage-1 tail reference
---------------------------------------------------

What failed: see the next entry. The output common-mode loop had 35 degrees at ff_hot.

Cause: breaking one path at a time in an AC copy of cmloop at ff_hot found it. Holding the summing
nodes' common mode with a large capacitor gave 68.9 degrees, holding cm1 gave 49.3 degrees, and
holding the stage-1 tail reference gate (itail1) gave -0.2 degrees. The stage-1 tail current is
set by a replica loop (XMT1D under XMR1P and XMR1N, gated by the summing nodes) so that the tail
follows the input common mode. With 25 uA into the large gate of XMT1 that loop rang near 18 MHz.
In hold the output common mode moves the summing nodes through Cs, the ringing tail moves o1's
common mode, and the stage-3 pull-ups (gated by o1) move the outputs.

Fix: the reference is 100 uA (four fingers of XMT1D and of each replica, 4:10 to the tail), so the
replica loop follows within a few ns. cmloop gives 53.8 degrees at ff_hot and 69 to 74 degrees at
the other corners; every other row still holds at every corner (ol, loop, hold, startup and power
at the five corners, schematic).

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

These attempts tuned the loop itself. The cause lay in the stage-1 tail reference (previous entry),
and the row is now met.

Summing nodes tied to the plates in the hold state
--------------------------------------------------

What failed: with the summing nodes' DC state taken from the plates' common mode less the sampled
charge, the loop bench lost its operating point at tt, and the output common-mode loop read a gain
of -6600 at 1 Hz.

Cause: that path closes a common-mode loop through Cs at DC (output, plates, summing nodes, input
pair, stage-1 tail), which is positive there. A 24 ns hold never reaches DC, so the real circuit
does not see it.

Fix: the summing nodes take 1 Gohm to vcmi, their reset level, as first built.

Trim pick against the exhaustive sweep
--------------------------------------

What failed: the trim_code row. The tester's pick lies 2 to 6 codes from the code of least
20 MS/s error (trim bench at the five corners, blocks from the schematic with the OTA extracted,
range below).

Cause: the tester's worst difference is set by the 32 MS/s hold, where the step still carries a
residue of hundreds of microvolts, and it falls until the damping that settles fastest in 14 ns.
At 20 MS/s the residue is tens of microvolts and crosses zero at a smaller gm4, and the held
error also carries the static error (about -60 uV at tt on 0.6 V, -130 uV at ss_hot). The
exhaustive sweep therefore finds its least error where an under-damped residue cancels the static
error, near the least damped codes. At tt the 20 MS/s error is 108 uV at code 0 and 80 uV at
code 1, while the tester's worst difference falls from 1012 uV at code 0 to 57 uV at code 7.

Attempts, each with `signoff sim signoff/sha.toml trim` at the five corners:

1. 4 fixed units plus 1, 2 and 4 switched (the first circuit, schematic): distance 5 at tt and
   ss_hot, 3 at ss_cold, 5 at ff_cold, 0 at ff_hot. The pick was 7 at tt and ss_hot, the edge.
2. 8 fixed units plus 1, 2 and 4 (schematic): distance 6 at tt and ss_hot, 0 at ss_cold (pick
   0, the edge), 2 at ff_cold, 1 at ff_hot. The exhaustive best went to code 0 everywhere.
3. 6 fixed units plus 2, 4 and 8, one code step of two units: on the schematic the picks were
   5, 1, 5, 3 and 2 at tt, ss_cold, ss_hot, ff_cold and ff_hot and the distances 5, 1, 4, 3 and
   2. With the OTA extracted, its wiring at o2 (about 120 fF) and node 4 (80 fF) lowers the
   damping, and the picks rose to 7, 3, 6, 5 and 4 (distances 6, 3, 4, 5 and 4).
4. 9 fixed units plus 3, 6 and 12, one code step of three units (kept, OTA extracted): picks 7,
   2, 5, 5 and 3, distances 6, 2, 4, 5 and 3. At tt the worst difference still falls at code 7
   (98 uV at code 6, 57 uV at code 7), so trim_pick misses there too, while ss_cold settles
   fastest at code 2 (15 units); the two corners want more than twice as much gm4 apart.

Two bench experiments on the same stimulus at tt (a copy of the trim decks with the DFC changed)
showed what does not help. Cm2 halved makes every code alike (about -290 uV at 32 MS/s at each
code), and DFC units with L of 0.5 um lose the replica match to stage 3, so node 4 leaves its
level and the residue grows to 0.6 mV. Both rows stay in signoff/pending. Closing trim_code
needs a static error well under the 20 MS/s residue's change per code (DC gain about 15 dB
higher), or a loop slow enough that 20 MS/s carries a residue of its own, which the 0.1% row at
ss_hot does not leave room for.

Extracted OTA twice as slow to simulate
---------------------------------------

What failed: with the extracted OTA the ol bench took 57 s at tt against 23 s on the schematic.

Cause: Magic writes every finger of a drawn device as its own instance, 464 MOS instances in place
of the schematic's 185 multi-finger ones.

Fix: layout/merge_fingers.py writes the fingers of each drawn device back as one instance with
its fingers and summed junction areas, and sha.toml simulates that netlist. The ol bench takes
39 s, and its unit-gain frequency lies 1.5% above the unmerged extraction's (174.5 against
172.0 MHz at tt) with the same DC gain (83.59 dB).

Layout: minimum metal area and coupling
---------------------------------------

What failed: the first DRC run of layout/ota.py gave 181 M2.d, 84 M3.d and 17 M4.d errors. The
first extraction then gave 1668 fF of wiring, with about 230 fF on each of o2p and o2n and 57 fF
from o2p to n4p (19% of Cm2). After the rows were reordered, the OTA's own open-loop bench moved
o1 by 10.1 mV at ss_cold against its 10 mV hold-state row.

Cause: via pads of 0.3 by 0.3 um that met no wire, and Metal4 wires that ended on their only
track. Then adjacent o2 and n4 tracks along 230 um DFC rows. Then 5.1 fF of coupling from the
equaliser clock eqb into cm1 in a shared channel.

Fix: 0.3 by 0.5 um pads and Metal4 wires that run 0.25 um past their end tracks; rows in signal
order with the sensitive nets kept 1.2 um apart and the DFC units in shorter rows; cm1 and cm23
spaced like the signal nets and the equaliser clocks last in each channel beside a supply track
(`signoff run signoff/ota.toml`, extracted: 0 DRC errors, LVS match, 1.9 mV at ss_cold).

Loop bench on the extracted OTA
-------------------------------

What failed: the loop bench stopped with "no such device" on the extracted OTA.

Cause: it summed gm4 from device probes (@n.xdut.xota.xup0.xmn...), and the extraction renames
every device.

Fix: the loop bench reads the supply current at each code, which only the DFC units change, and
node 4 by its net. The DFC devices' own figures (gm4, ro4, Vds margins) stay in the OTA block
bench on the schematic.

Bootstrap keeper above vdd
--------------------------

What failed: the keeper cascode XMK held 1.46 to 1.63 V from drain to source for 60 to 109 ps at
each turn-off at 1.32 V (bootsw block bench at ff_cold, ff_hot, ss_cold_high and ff_cold_wcs,
schematic).

Cause: while XMK conducts, its source is at most vdd less a threshold and its drain at the input
plus vdd.

Fix: keep is pulled to the bottom plate (XKN and XKQ), never straight to vss, and the release
inverter runs from ph with a fast rise and a slow fall, so the plate is grounded first and the
gate falls with it. XMK now holds 1.34 V. On the way: release driven from keep locked the switch
on, a plain inverter from ph pulled the plate 0.25 V below vss at turn-on, a NAND release left a
stack node drifting to -0.25 V, and a wider XMB made the gate lag the plate. Every device stays
within 1.32 V plus up to 55 mV of edge coupling (1.375 V on XRP at ss_cold_high), which stays
open in signoff/pending.

Bootstrap switch resistance at ss_hot with fast passives
--------------------------------------------------------

What failed: the worst on-resistance of bootsw was 53.4 ohm at ss_hot_bcs against the block
bench's 50 ohm row (schematic).

Cause: the input at the top of the range leaves the least gate drive, and ss at 85 C the least
mobility.

Fix: the main switch is 48 um wide (48.9 ohm there, 23.4 ohm at mid-scale at tt).

gm/ID table short of points
---------------------------

What failed: the -40 C pmos table had 3157 rows against 3267 in the others.

Cause: the sweep kept only points above 1 pA, and a cold PMOS carries 0.07 to 0.96 pA at
|Vgs| under a few tens of mV. The deck also appended to its sweep files, so a rerun in the same
folder doubled the points unseen.

Fix: every grid point is kept, a non-finite or zero-current point or a wrong count stops the
build, and stale sweep files are removed first (tests/test_gmid.py).

Block bench set-up
------------------

What failed: the clkbuf bench with its real loads lost its operating point, and the bias bench
stopped with "timestep too small" at iref. With an unbounded stand-in for the cm23 loop, the bias
bench's operating point at ss_cold_high put cm23 at -12 V.

Cause: floating switched-capacitor nodes in the clkbuf loads, the default integration method, and
a stand-in with no bounds.

Fix: the clkbuf bench starts with uic, the bias bench uses gear with reltol 1e-4, and the
stand-in is clamped between the rails.

Second operating point of the loop bench at ss_cold
---------------------------------------------------

What failed: with the OTA extracted, gm4_monotonic missed at ss_cold. The loop bench's operating
point at code 1 had the outputs latched (0.13 V and 1.01 V), and with an output guess it found a
state with the summing nodes at 0.34 V, the stage-1 tail off and 1.6 mA of supply current instead
of 3.1 mA (`signoff sim signoff/sha.toml loop --corner ss_cold`).

Cause: in the hold state the summing nodes reach vcmi only through 1 Gohm, and the input pair's
gate leakage can hold them 0.3 V low, where the pair and its replica tail reference are off. The
differential loop is also open at DC, so an operating point can latch.

Fix: the summing-node paths are 100 Mohm (their drop is 1.2 mV in the held state) and the loop
bench gives the outputs a guess of vdd/2 (.nodeset). Every code's operating point is now the held
state at every corner, and the own row dfc_node4 fails when node 4 leaves the output by more than
200 mV, which a latched point does.

Model settles in half the transistors' time
-------------------------------------------

What failed: the model's 0.1% settling time of the 1 V step at 20 MS/s, code 3, was 7.0 ns at tt
against 13.3 ns for the transistors (model bench at tt, blocks from the schematic with the OTA
extracted), 48% against the 10% of the model_agreement row.

Cause: the held step carried a slow tail of the same sign as the level, 1.8 mV at 8 ns and 0.7 mV
at 12 ns at tt, decaying with about 4 ns (hold bench of the CI run on 573f05f). Neither the loop
gain nor the amplifier's own large step had it. A step injected in series with the amplifier
inputs in the frozen hold state, the real loop with its real loads and no clock edges, settled
with a tail of the other sign, -0.5e-3 of the step at 10 ns, close to what the model gives (a
scratch deck at tt outside the repository). The tail came from the state at the hold edge: at the
end of track the outputs still held -4.4 mV and stage 1 -3.7 mV of the previous, opposite level,
because the 1 um track equalisers of o1 and o2 let them decay with about 5 ns.

Attempts (model bench at tt, ss_hot and ff_cold unless named):

1. The small-signal model alone, the eq. 7 loop with the DFC doublet fitted to the loop gain,
   slewing at the measured rate: 7.2, 7.9 and 5.4 ns against 13.3, 16.3 and 5.2 ns (first cut,
   on the CI run's waveforms).
2. A recovery tail after slewing, fitted to the amplifier's step in a flip-around loop of its own:
   20.6%, 29.0% and 61.3%. That step shows no tail like the hold step's, so the fit was
   ill-conditioned. The recovery term was removed from the model again, because no block run
   shows it, and fitting it to the held step itself would meet the row by construction.
3. The equalisers driven by p2b, so that they let go only when the flip switches close and the
   amplifier never runs open loop in the 1 ns gap before hold (hold bench at tt, scratch copy):
   settling 13.8 ns, no better. The gap was not the cause.

Fix: the o1 equaliser is 4 um wide and the o2 equaliser 12 um. With both at 4 um the end-of-track
output at tt fell from 4.6 mV to 0.02 mV and stage 1 from 3.7 mV to 0.04 mV, and the 0.1% settling
time from 13.3 to 7.2 ns (hold bench at tt, OTA extracted), but ss_cold kept 6 mV at the end of
track and settled in 12.6 ns, because o2 sits where both equaliser devices have little drive
there. A 16 um o1 equaliser did not help (12.0 ns); the 12 um o2 equaliser brought ss_cold to
6.9 ns, with the model within 3.1% at tt, 12.9% at ss_cold, 0.3% at ff_cold and 12.6% at ff_hot
(model bench, scratch copy). The drawn OTA grows from 63 485 to 64 160 um2 and keeps 0 DRC
errors and its LVS match.

Doublet of the loop fit
-----------------------

What failed: with the doublet free, the loop fit parked it at the GHz end or sent its zero to
infinity to patch a high-frequency misfit (model development on the loop tables of the CI run on
573f05f).

Cause: above about 1 GHz the loop gain flattens near -40 dB while its phase rises, a feedthrough
that eq. 7 does not contain; a fit band reaching |T| = 0.03 missed by 7.1 degrees.

Fix: the fit band runs from 3 MHz to where |T| falls to 0.1, and the doublet's pole is held
between the bottom of the band and crossover with its zero within a factor of 2 of it.

Switch resistance under a weak bootstrap
----------------------------------------

What failed: with the bootstrap capacitor at a tenth (the planted fault), the model bench first
stopped. With 10 mV across the switch the gate leakage (-30 nA) outweighed the channel current and
read as a negative resistance; then the model refused the measured curve, 105 ohm at vdd/2 - 0.3 V
to 34 Mohm at vdd/2 + 0.3 V, as not smooth.

Cause: a weakly boosted switch turns off over the input range, so its resistance spans six decades.

Fix: the bench measures each level with two copies, 10 mV either way, and takes the difference of
their currents, so the leakage cancels. The model first fitted log Ron with a polynomial of degree
4, which the CI run of e577494 showed too stiff: at ss_cold the faulted switch is off above
mid-scale, at a floor of about 3e8 ohm, and the bench stopped there instead of printing its SFDR.
The model now takes a cubic spline of log Ron through the measured points (not-a-knot ends, so it
is exact for a cubic), and a switch whose time constant reaches the track time is integrated over
the whole track from the previous sample's level. Under the fault the model gave 5.6 to 26 dB of
SFDR at the other four corners in that run, and 21 dB for the ss_cold curve in a unit test. In
the CI run of 2d560a2 the bench printed 21.5 dB at ss_cold under the fault and then stopped,
because the model's own step with that switch never settles and its infinite settling time was
an error, so signoff saw no value from that run. The bench now leaves that settling time out, so
model_agreement fails as unmeasured under the fault while sfdr keeps its figure. In the CI run of
a2ce382 the fault was caught at all five corners, 5.5 to 26.2 dB (21.5 dB at ss_cold).

OTA layout whose halves were not mirror images
----------------------------------------------

What failed: the first drawn OTA doubled the static error of the held level. At tt the 5 MS/s held
error (settled_error_pct, hold bench) was 0.0104% with the schematic OTA and 0.0216% with the
extracted one, a systematic offset of about 56 uV with no mismatch. The extraction coupled eq
1.43 fF into o1p and 0.08 fF into o1n, and outn 13.1 fF into o1p against 8.8 fF from outp into
o1n. Its wiring put 210 to 219 fF on o2 and 202 to 214 fF on node 4, and it covered 64 160 um2.

Cause: the rows followed the signal with the p and n devices side by side, and every net ran to
a spine at the left edge, so the p and n wires had different lengths and different neighbours.
The DFC units, each with its own channel, took most of the area.

Fix: layout/ota.py draws one half and places it again mirrored about the axis, so every coupling
inside the layout is the same on both sides. Nets shared by both halves meet on the axis; the
equaliser of o1 sits on the axis, the o2 equalisers are split into mirrored fingers, and the
input pair keeps its common-centroid quarters with dummies in two rows. Where a half holds both nets of a pair (o1, the inputs, o2 and the
outputs), each net crosses the axis once on a Metal5 strap. The first cut placed the two straps
of the outputs on either side of the o2 straps, which left outp 1.35 fF to o2p against 1.17 fF
from outn to o2n, and the held levels of the hold bench at tt (extracted) put the offset at
5.8 uV. The straps of a pair now
lie side by side over a device band, 4 um from other straps and clear of the capacitor tabs. The
DFC units are compact cells whose rails run through their row, and Cm1 and Cm2 lie over the rows
next to the nodes they join.

The couplings and wiring loads, p side and n side, before (the layout script of 3afbcf7) and
after, both extracted with `signoff extract` and read by layout/symmetry.py:

============================  =================  =================
Figure (fF)                   before             after
============================  =================  =================
eq into o1                    1.426, 0.078       0.561, 0.561
eqb into o1                   0.939, 0.139       1.666, 1.673
opposite output into o1       13.084, 8.785      10.959, 10.951
cm1 into o1                   5.059, 2.574       1.760, 1.760
itail1 into the input         1.266, 2.998       5.173, 5.180
o1 wiring, total              94.8, 84.6         66.7, 66.7
o2 wiring, total              210.4, 218.9       132.7, 132.7
node 4 wiring, total          214.2, 201.8       75.0, 75.0
output wiring, total          64.0, 67.0         69.1, 69.2
============================  =================  =================

`signoff run signoff/ota.toml` ends SIGNOFF PASS with 0 DRC errors, an LVS match, the centroid
fault caught by LVS and ota.area_um2 15 866 um2 against the goal of 16 000. The hold bench gave
settled_error_pct 0.010259% extracted and 0.010365% from the schematic at tt, and 0.027632%
extracted and 0.027217% from the schematic at ss_hot. The held levels put the offset at about
-4.9 uV at tt and -3.5 uV at ss_hot (extracted), against under 0.1 uV from the schematic. The
couplings above, all within 0.013 fF of their mirror images, do not explain it, and it was not
traced further.

Model against the transistor step at the slow and fast corners
--------------------------------------------------------------

What failed: model_agreement missed at three corners. The model bench at 3afbcf7 (OTA extracted,
the other blocks from their schematics) gave these 0.1% settling times:

========  ==========  ================  ==========
Corner    Model (ns)  Transistors (ns)  Difference
========  ==========  ================  ==========
tt        7.04        7.26              3.1%
ss_cold   5.99        6.88              12.9%
ss_hot    7.37        10.09             26.9%
ff_hot    8.08        7.17              12.6%
========  ==========  ================  ==========

Causes, each from a run at ss_hot unless named:

1. The loop fit loses part of the loop gain. It misses |T| by only 0.02 dB between 1 and 60 MHz,
   below what the fit can resolve, yet the closed-loop step taken from the measured loop gain
   itself (sine transform of Re T/(1 + T)) undershoots by 0.95e-3 of the step at 8 ns and comes
   back with about 6 ns, where the fitted eq. 7 loop gives 0.08e-3. A 40 mV step injected in
   series with the amplifier inputs in the frozen hold state of the loop deck settled like the
   transform, within 0.2e-3 (scratch deck outside the repository).
2. The held offset is not constant over the hold. With the input at its common mode the held
   output starts at -17 mV at the hold edge, passes -150 uV at 5 ns and reaches its final +31 uV
   only after about 20 ns (offset transient of the model bench). The model carried the final value
   from the start of the hold, which at ff_hot put 80 uV between its two signs at 9 ns where the
   transistors have none.
3. At full swing the amplifier needs more input than its small-signal gain says: 77.5 uV for
   0.5 V against 70.8 uV at 7060 V/V (DC sweep of the hold state in the open-loop deck).
4. The model timed the positive level alone, while the transistor figure is the worse of both.

Fix: the model takes its linear step from the measured loop gain by the sine transform, the held
level from the DC sweep of the hold state (static_level), the offset as the offset run's own
response from the hold edge, and the worse of both signs. The eq. 7 fit stays for its printed
figures alone, and a loop that it cannot follow leaves them out. The bench runs the DC sweep in its open-loop deck, with a loop of the bench that is
open above a millihertz holding the output at each level. Model bench at its final state on this
branch, same netlists:

========  ==========  ================  ==========  =========
Corner    Model (ns)  Transistors (ns)  Difference  SFDR (dB)
========  ==========  ================  ==========  =========
tt        7.75        7.26              6.7%        101.1
ss_cold   6.92        6.88              0.6%        91.4
ss_hot    9.11        10.09             9.7%        93.7
ff_cold   5.77        5.57              3.6%        106.1
ff_hot    8.67        7.17              20.9%       108.1
========  ==========  ================  ==========  =========

Still open: model_agreement misses at ff_hot, because the transistors ring in a way that no block
run shows. At ff_hot the model does not slew at all (199 V/us per side), and its undershoot at 6 ns
is 1.65 mV against 0.97 mV for the transistors. At tt it is 1.21 against 0.34 mV. At ss_hot the
other way round: a 50 mV step of the sample-and-hold (scratch deck) undershoots by 0.6e-3 of the
step at 9 ns and the 1 V step by 1.5e-3, so the large step rings harder than the small one and
harder than the model. The ss_hot figure is marginal. The model's undershoot peaks at 503 uV at
9 ns, 3 uV outside the band, and a linear static curve in place of the swept one moves its
settling time to 7.07 ns (replay of the same run's tables).

The loop at the held level does not explain it: the open-loop gain at +-0.5 V, from the AC of the
open-loop deck at the DC sweep's levels, lies within 1.3% and 1.6 degrees of mid-scale up to
200 MHz at ss_hot and ff_hot (scratch runs). Two attempts put stage 1's current limit inside the
loop, as a clip at the slew rate and as the tanh of a differential pair, simulated by convolution
with the amplifier's own step from the measured loop gain (on the first runs' tables, with a
constant offset). They gave 7.73 and 8.16 ns at ss_hot and 8.74 and 9.07 ns at tt, and were not
kept.

The bench also lost repeated work. It no longer runs the loop bench's check of the hold state
against a 273.5 ns transient (48 s at tt, made by the loop bench's own row), its transistor step
and offset transients stop after the holds they measure and warm up for four cycles instead of six
(settling times within 3.3 ps, offset within 0.1 uV), and its switch and slewing transients take
50 ps steps instead of 20 ps (resistances within 0.01%, delay within 0.6 ps, slew rates within
0.04%, at tt and ss_hot). At tt the bench took 273.9 s before and 133.7 s after (its seconds
figure, each run beside one other model run on the shared machine). The transistor step is the
larger half of what is left (58 s for the step, 33 s for the offset). With the bootstrap capacitor
at a tenth the bench printed 9.7 dB of SFDR at tt, 21.5 dB at ss_cold and 26.2 dB at ff_hot, so the
fault still fails the sfdr row there (model bench with the fault's patch applied, three corners of
five; ss_hot and ff_cold were not run under the fault).

OTA layout over its area goal with the doubled DFC units
--------------------------------------------------------

What failed: with the sizes of the noise redesign (a1b1544 of the noise work: DFC units of two
fingers with switches twice as wide, Cm1 1.5 pF, Cm2 0.6 pF, the input pair at 14/0.7 um and the
stage-1 loads at 20/1 um), the layout script of ebd0e00 drew a DRC-clean core of 179.2 x 123.2 um,
about 22 070 um2 against the goal of 16 000 um2.

Cause: the two rows of 15 DFC units set the width. A doubled unit was 5.2 um wide, so each unit
row reached 89 um from the axis, while the widest transistor row (XM10 with the stage-2 loads)
ends 57 um from it.

Fix: the units now sit in three rows of ten, so a unit row is no wider than XM10's row. The
devices of a unit lie 0.3 um apart and 0.15 um from the unit's edge (0.5 and 0.35 um before),
which makes a doubled unit 4.6 um wide. The middle unit row is drawn upside down, so it shares its
NWell tie strip with the row below and its substrate tie strip with the row above, and transistor
rows are 1 um apart instead of 1.5 um. The rows are filled in netlist order, so the fixed units
come first and a row carries two to four gate rails a region. Cm1 and Cm2 still lie over the
transistor rows, and with Cm1 at 2.0 pF Cm2 reaches over the first unit row. The core is 115.2 x
131.9 um with the noise sizes (ota.area_um2 15 199 um2) and 114.5 x 132.5 um with the sizes
before the redesign (15 171 um2).

The wiring loads per side with the a1b1544 sizes, each layout extracted with `signoff extract`
and read by layout/symmetry.py:

============================  =================  =================
Figure (fF)                   ebd0e00 script     three unit rows
============================  =================  =================
o1 wiring, total              68.75              68.78
o2 wiring, total              153.70             149.50
node 4 wiring, total          111.97             109.25
output wiring, total          76.07              76.22
============================  =================  =================

In both, every coupling of the report into o1 and the inputs is within 0.008 fF of its mirror
image. With the sizes of b62a235 (Cm1 2.0 pF) the sides' totals of o2 and node 4 differ by
0.030 fF in the new layout and by 0.030 to 0.033 fF in the old one. Most of it is the coupling of
o2p to n4p, 7.331 fF against 7.289 fF for o2n to n4n in the new layout, which lies in parallel
with Cm2 (0.6 pF).

With the a1b1544 sizes `signoff run signoff/ota.toml` passed DRC, LVS, the area goal and the
centroid fault but failed ota_dc_gain at ss_hot with 70.36 dB against 72 dB. The schematic gave
the same (`signoff sim signoff/ota.toml ol --corner ss_hot --schematic`, 70.358 dB), so it came
from the 20 um stage-1 loads and not from the layout. With the sizes of b62a235 (loads back at
30/1 um, Cm1 2.0 pF, 16 fixed units) the run ends SIGNOFF PASS, with ota_dc_gain 76.78 dB at
ss_hot as its lowest and the centroid fault caught by LVS. With the sizes before the redesign it
also ends SIGNOFF PASS.

The hold bench at tt (`signoff sim signoff/sha.toml hold --corner tt`) with the b62a235 sizes
gave these held offsets:

=========================================  ==========
OTA in the hold bench                      offset_uv
=========================================  ==========
schematic (--schematic)                    0.008
extracted, layout script of ebd0e00        5.76
extracted, three unit rows                 7.02
=========================================  ==========

With the a1b1544 sizes the extracted new layout gave 6.89 uV. The couplings and the merged
devices of the two extractions are equal p against n to the same few hundredths of a fF, so the
extra 1.3 uV was not traced to a difference between the sides. It stays within the 15 uV bound.

Hold noise at the least damped code
-----------------------------------

What failed: the noise_hot row, once the bench takes the worst of the codes the tester may pick
(1 to 6). The circuit of 3afbcf7 gave 329.2, 319.9, 313.6, 309.1, 305.7 and 303.1 uVrms at codes
1 to 6 (noise bench, ff_hot at 85 C, schematic), so code 1, the least damped, sets the figure. At
code 1 the hold part was 303.9 uVrms: DFC units 152, stage-1 loads 137, stage-1 pair 127, stage-2
pair 123 and stage 3 107.

Cause: the previous entry's, and two more found in the per-device spectra. Below 100 kHz the input
pair's gate leakage noise (the PSP parts igs and igd, about 33 uVrms a device) builds up on the
summing nodes, which the bench holds through 100 Mohm. A wider pair adds to it and to the input
capacitance, so it costs the feedback factor too. The stage-1 loads' noise current exceeds the
pair's (gm/ID 6 against 9.3, times 1.85 for the PMOS).

A DFC unit adds gm4 Cm2/(Cm2 + C4) of damping at o2 and a noise current into node 4, which reaches
o2 through the same ratio. The DFC noise at o2 therefore falls as 1/gm4 whatever Cm2 is, while the
stage-2 noise at o2 falls as the square of the damping, so a larger Cm2 helps the stage-2 pair and
more gm4 helps both.

Attempts, each with `signoff sim signoff/sha.toml noise --corner ff_hot --schematic --at temp=85
--at code=1` on the single-code bench (the hold figure in parentheses), hold at ss_hot and
cmloop at ff_hot where named:

1. Cm1 1.6 pF: 292.9 uVrms (264.1). Every group fell, the inner stages too.
2. Stage-1 loads of 20 by 1.5 um: 392.5 uVrms, the stage-2 pair at 228. The load replica XR3 (vb1)
   was left as it was, so o1 settled 80 mV low and squeezed stage 2. Withdrawn; the loads must
   move with XR3.
3. Cm1 2.0 pF: 280.0 (249.7).
4. Attempt 3 with DFC units twice as wide: 259.6 (226.6). hold at ss_hot: 0.1% settling in
   23.0 ns, error 0.080%. Too slow.
5. Attempt 3 with DFC units three times as wide: 251.0 (216.7). At code 7 that is about 9 mW at
   tt. Withdrawn.
6. Attempt 4 with the input pair twice as wide (40 um, replicas alike): 259.4. Withdrawn.
7. Cm1 1.6 pF and DFC units twice as wide: 271.2 (239.8). hold at ss_hot: 19.0 ns, 0.040%.
8. Attempt 7 with Cm2 0.6 pF: 266.5. Kept.
9. Attempt 8 with stage 2 at twice the current and width: 268.2. Withdrawn.
10. Attempt 8 with the input pair at 14 by 0.7 um (replicas and XR4 alike): 263.2. ol at ss_hot:
    76.0 dB. Kept.
11. Attempt 10 with stage-1 loads of 20 by 1 um and XR3 alike: 260.9. Loads of 15 um gave 259.8
    with 0.37 V of Vdsat. Kept at first with 20 um, withdrawn in attempt 18.
12. Cm1 1.5 pF on attempt 10: hold at ss_hot 13.4 ns, 0.010%. The shorter pair gave the loop
    its speed back, so Cm1 could grow further.
13. Cm1 2.0 pF: 251.0. hold at ss_hot: 15.7 ns, 0.010%.
14. Cm1 2.5 pF: 242.9, cmloop at ff_hot 77.4 and 67.1 degrees. hold at ss_hot: 22.8 ns, 0.077%.
    Withdrawn.
15. Cm1 2.5 pF with 16 fixed DFC units and 2, 4 and 8 switched (code 1 at 18 units in place of
    12, the same 30 at code 7): 235.4 at code 1 on the six-code bench. hold at ss_hot: 23.7 ns,
    0.095%. Withdrawn; the extra damping at code 3 slows the step.
16. The same split with Cm1 2.2 pF: 239.6. hold at ss_hot: 19.3 ns, 0.041%. Withdrawn.
17. The same split with Cm1 2.0 pF: hold at ss_hot 16.1 ns, 0.022%. Kept. The six-code bench
    gave 243.1 uVrms at ff and 229.0 at tt, but the loop bench put node 4 223 mV from the output
    at ff_hot against the 200 mV dfc_node4 row.
18. Stage-1 loads back at 30 um (XR3 at 7.5 um): loop at ff_hot 169.9 mV. The pair at 20 by 1 um
    with the 20 um loads gave 215.2 mV, so the loads moved node 4. The 20 um loads sit further
    from their diode replica's Vds (gm/gds 69 against 88), o1 leaves vref1, and the stage-3 and
    DFC pull-ups no longer carry the same density. Kept.

With attempt 18 the six-code noise bench (`signoff sim signoff/sha.toml noise --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at temp=85`) gives the figures below, in uVrms. The noise
falls with the code at every corner, so code 1 sets the row. At 85 C ss_cold and ss_hot give the
same run, as do ff_cold and ff_hot.

========  ==========  ==========  =======  ==========
Corner    Code 1      Hold part   Sampled  Code 6
========  ==========  ==========  =======  ==========
tt        231.0       195.8       122.5    225.1
ss        222.6       188.9       117.8    216.8
ff        245.1       209.3       127.5    239.2
========  ==========  ==========  =======  ==========

The hold part at ff and code 1 is stage 3 105, DFC units 100, stage-1 loads 92, stage-1 pair 91
and stage-2 pair 51 uVrms. The row holds, but misses 237 uVrms (5% margin) by 8 uVrms. The
remaining levers are each bounded elsewhere: Cm1 by the settling at ss_hot, the DFC width by
the supply power at code 7, and stage 3 by the 2 pF load it drives. Stage-1 loads of lower gm/ID
would need a replica for vb1 that follows their Vds.

The other rows on the same circuit, schematic, at the five corners unless named: loop gives
67.0 to 72.3 degrees over the eight codes (least at ff_cold) with node 4 at most 169.9 mV from
the output (ff_hot), cmloop 60.1 and 52.8 degrees at worst (ss_cold; 78.8 and 63.1 at ff_hot),
hold an error of at most 0.032% (ff_hot) with 0.1% settling in 16.5 ns at ss_hot and 17.1 ns at
ss_cold, ol 76.0 dB at ss_hot, power 7.00 mW at tt, startup 0.026% at worst (ss_hot) with the
common mode within 19.6 mV (ff_cold), and an offset sigma of 2.46 mV over 30 samples at tt.
hold_offset gave at most 0.0195% (ss_cold) at tt, ss_cold, ss_hot and ff_cold; its ff_hot run was
stopped unfinished.

Trim pick against the exhaustive sweep on the quieter OTA
---------------------------------------------------------

What failed: trim_code and trim_pick. The figures below come from the trim bench (`signoff sim
signoff/sha.toml trim --corner CORNER`, blocks from the schematic with the OTA extracted), which now
prints each code's residue at every rate (the held value less the 5 MS/s reference of the same
level) and the static error of each level at 5 MS/s. Residues are for the +0.6 V level, in uV.

Analysis on the OTA of 3afbcf7 at tt (trim bench of 66ba615, six warm-up cycles):

====  =============  =============  ================  ================
Code  20 MS/s        32 MS/s        Tester's worst    20 MS/s error
====  =============  =============  ================  ================
0     43.6           288.1          311.7             80.5
1     16.9           134.3          158.9             109.1
2     6.1            28.9           49.8              121.6
3     1.6            -39.5          **39.5**          127.1
4     -0.4           -84.8          84.8              129.6
5     -1.1           -116.0         116.0             130.9
6     -1.3           -138.2         138.2             131.4
7     -1.4           -154.6         154.6             131.8
====  =============  =============  ================  ================

The static error was -13.0 uV at +0.6 V and +122.0 uV at -0.6 V (an offset of 54 uV from the
unequal halves of that layout, and a gain 0.011% low). Near the pick the 20 MS/s residue changed
by about 3 uV a code, against a static floor of 122 uV, so the exhaustive best went to code 0,
where the under-damped residue cancels part of the static error. The two codes can meet only where
the residue changes per code by about as much as the static floor.

The quieter OTA (Cm1 2 pF, doubled DFC units, the mirrored layout) moves both sides of that
balance. The held offset falls to a few microvolts, but the gain error stays (-65 and +51 uV at tt,
-161 and +151 uV at ss_hot), and the slower loop leaves 20 MS/s residues of tens of microvolts a
code. It also changes what the tester sees: at ss_hot the 0.1% settling time (16.1 ns) exceeds the
32 MS/s hold (14.6 ns), so the 32 MS/s difference there measures speed and grows with every unit
of damping (-491 uV at code 0 to -1548 uV at code 7 in attempt 1).

Attempts on the quieter OTA (commit 42d5bdd, the range changed in circuits/ota.spice only; units
left out of the range are held off, so every code sees the same capacitance at o2 and node 4):

1. 16 fixed units plus 2, 4 and 8 (kept). tt: pick 0, exhaustive best 0, distance 0; the 20 MS/s
   residue runs from -11.1 to -78.5 uV, 16.9 uV for the first step, against a static floor of
   65 uV. ss_hot: pick 0, best 2, distance 2; the 20 MS/s residue runs from +221 to -20.5 uV,
   about 50 uV a code, against a floor of 161 uV. The pick lies at the edge of the range at both.
2. 10 fixed units plus 2, 4 and 8. tt: pick 3, best 1, distance 2. ss_hot: pick 2, best 5,
   distance 3. The noise bench at ff_hot, 85 C gives 250.3 uVrms at code 1 (12 units), over the
   noise_hot row. Withdrawn.
3. 12 fixed units plus 2, 4 and 8. tt: pick 2, best 0, distance 2. ss_hot: pick 1, best 4,
   distance 3. ss_cold: pick 7, best 7, distance 0, with the tester's worst still falling at code 7
   (2479 uV at code 0, 1571 uV at code 7). ff_hot: pick 0, best 0, distance 0. Noise at ff_hot,
   85 C, code 1: 247.2 uVrms. Withdrawn, because it moves trim_code away from its limit at tt and
   ss_hot and leaves trim_pick at the edge at ss_cold and ff_hot.

Every attempt puts the exhaustive best two or three codes from the tester's pick wherever the gain
error is large against the residue's change per code, and the corners want more than twice as much
gm4 apart (ss_cold above 26 units, ff_hot at 12 or fewer), which a 3-bit range of two-unit steps
does not span. Closing trim_code needs the static gain error below the residue's change per code
(about 12 dB more gain at full swing at tt and 10 dB at ss_hot), and trim_pick needs either a wider
range or damping that follows the corners (bias currents that track the capacitors).

With attempt 1 kept and the o2 track equaliser widened to 24 um (next entries), the CI run of
68d7572 gives distances of 0, 1, 1, 0 and 0 at tt, ss_cold, ss_hot, ff_cold and ff_hot (picks 0,
7, 0, 0 and 0; exhaustive best 0, 6, 1, 0 and 0), so trim_code holds at every corner. At ss_hot
the least 20 MS/s error moved from code 2 to code 1 once the last level's charge no longer reached
the next hold. The margin is thin: the static floor is still three to nine times the residue's
change per code, and the codes meet at three corners only because both lie at code 0. trim_pick
stays in signoff/pending.

Model agreement on the quieter OTA
----------------------------------

What failed: model_agreement at three corners once the OTA was made quieter (OTA extracted,
code 3). The model's 0.1% settling time against the transistor step, from a signoff run of
signoff/sha.toml on commit 75253a3 before CI, and from the CI run of 68d7572 with the wider o2
equaliser:

========  ==============  ====================  ==============  ====================
Corner    75253a3 model   75253a3 transistors   68d7572 model   68d7572 transistors
========  ==============  ====================  ==============  ====================
tt        14.7 ns         11.9 ns (24.0%)       14.7 ns         11.8 ns (24.1%)
ss_cold   10.4 ns         16.9 ns (38.7%)       10.3 ns         11.7 ns (11.6%)
ss_hot    17.8 ns         17.3 ns (2.9%)        17.8 ns         17.6 ns (1.1%)
ff_cold   12.6 ns         10.7 ns (17.5%)       12.6 ns         10.7 ns (17.5%)
ff_hot    16.0 ns         15.4 ns (3.8%)        16.0 ns         15.4 ns (3.7%)
========  ==============  ====================  ==============  ====================

Cause at ss_cold: the transistors ended the track phase with 4.9 mV of the previous level across
the outputs (track_out_mv of the hold bench), against 0.1 mV or less at the other corners, and the
next hold settled it as a slow tail, which the model has no term for. The o2 equaliser of 12 um
held o2 apart at ss_cold, where both its devices have little drive, and with Cm1 at 2 pF the
outputs followed. At 24 um (hold bench at ss_cold, schematic) the end-of-track output fell to
2.3 mV and the 0.1% settling time from 17.1 to 12.2 ns; in the CI run of 68d7572 the transistors
settle in 11.7 ns there. Some of the tail is left, so the model is still 11.6% short at ss_cold.

Cause at tt and ff_cold, not traced: the model settles more slowly than the transistors. With the
slower loop the step crosses the 0.5 mV band at a small slope, so a few microvolts of difference
in the model's tail move its settling time by nanoseconds.

Fix: the o2 equaliser for ss_cold. The row stays in signoff/pending with the figures of
68d7572. The next steps are a still wider o2 equaliser or an output equaliser of lower
resistance for the rest of the ss_cold tail, and a comparison of the model's tail with the
transistors' near the band at tt.

Differential kick of the output equaliser
-----------------------------------------

What failed: with both inputs at their common mode, the held output was not quiet. In the model
bench's offset transient at tt (OTA extracted, commit 220a040, the same deck with its nodes saved)
the differential output jumped to -2.77 mV 0.2 ns after the hold edge, came back through +0.76 mV
at 2 ns, and was still -94 uV at 12 ns and -19 uV at the end of the hold. Node 4 took -12.5 mV at
the edge and let it go with a 5.6 ns time constant, the slow mode of the DFC doublet, and the
outputs followed it. The held step carried that tail on top of its own.

Cause: the output equaliser was one bootsw from outp to outn. A bootstrapped switch is not
symmetric: its bottom plate is charged from its input side in track and returns that charge there
at turn-off, so every hold edge gave outp a kick that outn did not get. With the equaliser's ends
swapped (scratch copy of circuits/fa.spice) every figure above changed sign and kept its size.

Fix: two bootsw back to back, one bootstrapped from each output. In the same run the differential
output stays between -4 and -8.5 uV over the whole hold and node 4 under 7 uV. The held offset of
the model bench went from -17.7 to -6.9 uV at tt, and the transistors' 0.1% settling time from
11.8 to 10.3 ns at tt and from 10.7 to 6.8 ns at ff_cold (model bench, work tree, OTA extracted). The second
switch adds its junctions to each output (a few tens of fF against 2 pF of load) and one more
gate load to p1 and p1b. The noise row at tt went from 228.9 to 228.4 uVrms (noise bench, work
tree, OTA extracted).

Model agreement once the equaliser kick was gone
------------------------------------------------

What failed: with the kick gone, the transistors settle faster where their step had ended on the
kick's tail, and model_agreement misses by more at tt and ff_cold. Model bench in the work tree
with the two equalisers (OTA extracted, code 3):

========  ==========  ================  ==========
Corner    Model (ns)  Transistors (ns)  Difference
========  ==========  ================  ==========
tt        14.22       10.29             38.2%
ss_cold   9.75        10.18             4.2%
ss_hot    17.35       17.49             0.8%
ff_cold   12.27       6.75              81.6%
ff_hot    15.62       14.60             7.0%
========  ==========  ================  ==========

Analysis (tt unless named; scratch decks on the model bench's netlists, OTA extracted):

1. The step reaches the 0.5 mV band on the DFC doublet's tail. The held gain measured in the
   frozen hold state, with the sampled charge injected as the currents C dV/dt into each summing
   node and out of its plate (AC), has a step whose error is 8.6e-3 times exp(-t/5.55 ns) from
   12 ns on. A transient of the same frozen state with the same injection follows that step within
   0.003e-3 of the step from 9 ns on. The tail is set by node 4's output conductance: an ideal
   -1/(40 kohm) across node 4 cut it to 3.4e-3 and the frozen step's 0.1% settling time from
   11.4 to 7.6 ns; 20 kohm across node 4 raised it to 22e-3.
2. The real hold is not the frozen one. The step of 50 mV steps of the sample-and-hold (the mean
   of both signs, which takes the offset out) has an error of 0.82e-3 at 12 ns against 0.92e-3
   for the frozen state, and 0.24e-3 at 23.5 ns against 0.21e-3 with the static error. The hold
   state is still moving early in the hold (zero-input run at tt): the summing nodes' common mode
   drops by 180 mV at the hold edge and comes back within 1 ns, the stage-1 tail reference itail1,
   whose replica pair has its gates on the summing nodes, rises by up to 120 mV and settles by
   3 ns, and node 4's common mode, which no loop holds, goes from 560 mV at the end of track to
   580 mV at 3 ns and back to 548 mV at 20 ns. The frozen state sits where the real hold ends (its
   operating point has the outputs' common mode at 614 mV, stage 1's at 549 mV and node 4's at
   549 mV), and moving node 4's common mode there by -60 to +18 mV (offsets on the frozen state's
   common-mode controls) moved the frozen tail by under 5%, so node 4's common mode alone does not
   explain the difference. The tail reference weighs more: with 2 pF added from itail1 to ground
(scratch deck, 50 mV steps) the real hold's error went from -0.61e-3 to +0.55e-3 of the step at
8 ns and kept -0.50e-3 at the end of the hold, so how itail1 moves in the first nanoseconds sets
much of the real tail; a capacitor there is no cure, since its slow recovery leaves an error of
its own. A level held twice in
   a row gives the same figures as alternating levels, so the track phase carries no memory of the
   last level.
3. Slewing does not delay the tail. From 11 ns on the transistors' relative error is the same
   for the 1 V step and the 0.1 V step (0.825e-3 and 0.821e-3 at 12 ns). The model delays its
   whole linear step by the slewing time, about 1 ns, which raises its tail by about a sixth.
4. The transistor figure is ill-conditioned. At ff_cold the transistors' tail peaks at 0.482 mV at
   10 ns, 18 uV inside the band, so their settling time is 6.75 ns; 20 uV more would make it about
   11 ns.

Attempts, each on the tables of the model bench runs above (replays, not kept in the product):

============================================  =====  =======  ======  =======  ======
Model                                         tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  =====  =======  ======  =======  ======
as built (loop gain, slewing as a delay)      38.2%  4.2%     0.8%    81.6%    7.0%
1. step from the measured held gain           27.8%  7.5%     5.9%    72.5%    2.6%
2. 1 with the doublet's term kept on time     23.0%  8.9%     --      61.8%    --
3. stage-1 rate clipped inside the loop       42.8%  8.6%     3.7%    86.1%    11.1%
3 with the measured held gain                 31.5%  16.6%    6.4%    62.6%    3.0%
============================================  =====  =======  ======  =======  ======

Attempt 2 fitted the slow term of the step from 12 to 36 ns and left it on the hold edge's time
while slewing delayed the rest; it was run at tt, ss_cold and ff_cold only. Attempt 3 put the
slew limit on the rate of the loop's integrator, with the rest of the amplifier linear after it,
and its output lags the transistors' by about 0.5 ns while it slews.

A fourth attempt changed the circuit instead: the DFC units' PMOS (XMP) at 6.67/0.4 um in place
of 5/0.3 um, the same current density with a lower output conductance at node 4. In the frozen
hold (closed-loop AC, scratch netlists with the drawn OTA's XMP devices resized) the tail at 12 ns
fell from 0.92e-3 to 0.38e-3 of the step at tt, from 0.69e-3 to 0.35e-3 at ff_cold, from 1.38e-3
to 0.77e-3 at ff_hot and from 2.23e-3 to 1.79e-3 at ss_hot, and rose from 0.47e-3 to 0.51e-3 at
ss_cold (0.6 um took ss_cold to 2.2e-3). The OTA redrawn with it passed signoff/ota.toml at
15 727 um2. But the real hold moved the other way: at tt the transistors settled in 12.3 ns
against 9.0 ns for the model (26.3%, model bench on the work tree), with 0.80 mV left at 10 ns
where the frozen state gives 0.19 mV: the real hold's early movements (item 2) weigh more at
the higher resistance, for a reason not found. The change was not kept.

Result: none meets tt or ff_cold, so the model and the DFC units are kept as built and
model_agreement stays in signoff/pending. What would close it is a step that reaches the band on
its fast part, where the model runs about half a nanosecond ahead of the transistors at tt:
a smaller doublet tail, which the fourth attempt shows needs a hold that starts closer to its
frozen state (a stage-1 tail reference that does not follow the summing nodes' kick at the hold
edge, node 4's common mode held by a loop of its own) before a lower output conductance at node 4
helps. Each is a change of the OTA, the bias and the layout, which is not made here.

Stage-1 common-mode recovery with Cm1 at 2 pF
---------------------------------------------

What failed: cmfb1_settling at tt and at the four crossings (cmfb1 block bench, schematic, commit
5f15e7e). Of a common-mode kick of 16 to 26 mV into the stage-1 outputs, 14.5 to 24.0% is left at
the end of the kicked hold, against 5%. With the earlier OTA it was 0.35 to 3.5%; the cmfb1 tables
were not rerun when Cm1 went from 1 to 2 pF, so the miss was found only now.

Cause: Cm1 ties each stage-1 output to an output, so doubling it doubled the common-mode
capacitance that the stage-1 loop must move, and halved that loop's speed.

Attempts: larger sense and share capacitors in cmfb1, all in proportion (cmfb1 bench at tt, scratch
edits): 9.8% left at three times their area, 6.5% at five times, where each sense capacitor puts
about 0.5 pF on o1. Neither was kept.

Still open: the row stays in signoff/pending. The sample-and-hold's own common-mode rows hold
(cm_pm_stage1 at every corner and the start-up rows), and the figure left after the third and
fourth holds is 0.13 to 0.42 mV.

Gain error at full swing above 1/(A beta)
-----------------------------------------

What failed: the gain error at 5 MS/s is larger than the small-signal gain gives. Against
1/(A beta) from the model bench's loop and open-loop runs (work tree on 5f15e7e, OTA extracted), the amplifier's
own DC sweep of the hold state adds 5% at tt, 6% at ss_cold, 9.5% at ss_hot, 3% at ff_cold and 4.5%
at ff_hot at full swing, and the hold bench's gain error (CI runs of 362d25b and 464e9bb, the same figures, OTA extracted) lies above the DC sweep
by a further 5% at tt and ff_hot, 13% at ff_cold, 22% at ss_hot and 50% at ss_cold (0.0160%
against 0.0107%).

What was found: the held value is settled. A hold of 1 us at ss_cold (the model bench's step deck
with a 2 us period) gives the same error, -87.3 uV on +0.5 V, from 100 ns to the end of the hold,
so the rest is static and does not come from the amplifier's gain alone. The fa block bench, with
a stand-in amplifier of gain 1e4 and no input capacitance, holds 0.0097 to 0.0106% of error over
tt and the crossings, about the 0.010% that 1/(A beta) gives for that gain, so the flip-around
network around an ideal amplifier adds little. The source at ss_cold is not traced.

Most of the excess is not a full-swing effect. Holds of 100 ns at ss_cold with steps of 0.1,
0.25, 0.5, 0.75 and 1.0 V (the same deck, 5 MS/s, work tree on 5f15e7e, OTA extracted) give gain errors of
0.0143, 0.0147, 0.0161, 0.0196 and 0.0407%: at 0.1 V the error is already 1.42 times
1/(A beta) (0.0101%), and full swing (0.5 V) adds 12% to it. The frozen hold state's closed-loop
gain, measured at 10 kHz with the sampled charge injected as currents (as in the model analysis
above), holds 0.0116%: 15% above 1/(A beta), where beta is taken between 3 and 30 MHz; so the real
hold adds another 23% over its frozen state. Two causes fit these figures and neither was tested:
the summing node's capacitance to stage-1 nodes, which counts at DC with stage 1's full gain
behind it and not at 3 to 30 MHz, and an operating point of the real hold (set by the
switched-capacitor CMFBs) that differs from the frozen state's (set by its DC-state paths).

Not cut: the gain error at 5 MS/s is 0.0058 to 0.024% over the corners, well inside the 0.1% of
the main rows, but it sets the trim's static floor. Cutting it needs more DC gain or the stage-3 output devices further
from triode at +-0.25 V per side at 1.08 V, after its two possible causes are told apart. It stays
open.

CI over 30 minutes with the drawn OTA
-------------------------------------

What failed: .ci/run took 38 min 36 s on commit 2934511 and 41 min 30 s on d94fbc6 (clean clones,
8 cores), against 30 minutes.

Cause: the transients spend nearly all their time in the device models. In a 150 ns hold
transient of the hold bench at tt, ngspice spent 15.0 of 16.8 s loading the matrix (`rusage all`,
scratch deck, OTA extracted). After the finger merge, 240 of the drawn OTA's 265 devices were the
DFC units, 30 a side, each a device and its enable switch in series through a node of its own, so
no two units merged.

Fix: the units of one enable group that lie in one drawn row share that node, joined by a Metal2
bar along the row (layout/ota.py; ports sourcen and sourcep of ota_dfc_unit in
circuits/ota.spice). Each shared stack extracts as one device and one switch of the summed
width, and the OTA as 73 devices. Single benches at tt, OTA extracted, before (commit a6d53b6)
and after (work tree of 6161fde): the hold bench took 126 s of CPU in place of 248 s, the trim
bench 389 s in place of 795 s. Joining the nodes in the extracted netlist alone was tried first
and ran 1.9 times faster, but signoff refuses an extracted netlist that does not match the
schematic, so the join is drawn. The model bench also runs its six transistor runs three at a
time (55 s of wall time at tt in place of 161 s), which shortens the fault phase that reruns it
at every corner, and the offset bench stops after 180 ns (its figure is the mean of the holds
that end at 124 and 174 ns; see measure/short_figures.py).

What it moved: the joined nodes change the transistors' step by a few microvolts at the end of
the hold. In the hold bench's 20 MS/s run at tt the held errors went from 89.7 and -103.4 uV to
96.9 and -110.9 uV, and the 0.1% settling time from 10.25 to 12.31 ns, since the step reaches the
0.5 mV band on a shallow tail where a few microvolts move the crossing by nanoseconds. The
difference is not numerical: with reltol at 1e-5 in place of 1e-4, the old netlist and one with
only the fixed units' nodes joined kept it (10.25 against 11.70 ns, 88.8 against 94.2 uV; scratch
decks of that run, OTA extracted). The operating points agree to 0.4 uV; the two steps part by up
to 0.26 mV while the output slews and then come together, so the shared nodes act during slewing.
Which device in the units carries it was not traced. In the CI run of 6161fde (OTA extracted),
which took 17 min 38 s, every row met before stayed met; the model's agreement went from 38.2 to
21.3% at tt and from 81.6 to 17.5% at ff_cold, and from 4.2 to 17.0% at ss_cold, so it still
misses at three corners.

Bootstrapped switch over 50 ohm once drawn
------------------------------------------

What failed: the first extraction of the drawn switch (layout/bootsw.py on 08d91e8) gave 51.5
ohm at the top of the input range at ss_hot, in its own bench (`signoff sim signoff/bootsw.toml
bootsw_ron --corner ss_hot`, which then drove one switch with 10 mV across it). The XMS comment
promises under 50 ohm there. The schematic gave 42.7 ohm in the same bench and corner.

Cause: the bootstrap capacitor shares its charge with everything on the gate and boost nets. A
scratch copy of the bench that probed the gate found it 0.849 V above the input on the schematic
and 0.807 V extracted (ss_hot). The XCB comment took the gate net as about 40 fF and the gate as
reaching 0.9 vdd, but the schematic reaches only 0.79 vdd at ss_hot, which by charge sharing puts
the devices' own load near 110 fF. The drawn wiring added 21.9 fF on the gate and 15.0 fF on the
boost net (3.1 fF of it between the two). Near the top of the range the gate has little
overdrive to spare, so 42 mV less of it raised the resistance by a fifth.

Attempts on the layout, extracted, with the on-resistance from the probed copy of the bench at
ss_hot:

1. 0.8 um of space around the gate and boost tracks, on the first layout. The longer stubs gave
   the gate net 22.5 fF against 21.9 fF. Not kept.
2. NMOS tops in line under the channel, and the PMOS row drawn upside down with its gates toward
   the channel, so that the parallel stubs of each device's gate, drain and source are short
   (bd590b1). The gate net fell to 18.5 fF and the switch to 50.1 ohm. Kept.
3. The capacitor moved right, off the gate wiring. The gate lost 2.8 fF of coupling into the
   bottom plate, but the boost net lost 2.5 fF into it as well, which had acted as part of the
   bootstrap capacitor: 50.3 ohm. Not kept.

Fix: XCB is 18.3 um a side in place of 16.3 um (0.5 pF in place of 0.4 pF). The table gives the
final bench (below) at each corner, with the layout of 830bc71. For the 0.4 pF columns the old
capacitor was put back in a scratch copy, redrawn and re-extracted; blank cells were not run.

========  ==============  ==============  ==============  =======
corner    0.4 pF, schem.  0.4 pF, extr.   0.5 pF, schem.  0.5 pF, extr.
========  ==============  ==============  ==============  ==============
tt                                        24.6            26.8
ss_cold   44.3            54.0            36.4            42.2
ss_hot    41.8            48.9            35.9            40.4
ff_cold                                   18.9            20.2
ff_hot                                    21.1            22.2
========  ==============  ==============  ==============  ==============

With the final bench the old capacitor would pass at ss_hot by 1.1 ohm but not at ss_cold, and
the corner of the XMS comment would hang on every later change to the wiring, so the capacitor
was enlarged. Note that ss_cold reads higher than ss_hot with either capacitor, while the row is
judged at ss_hot alone.

The block bench (schematic, with clkbuf, ss_hot_bcs) moved as follows: ron_hi from 48.9 to 40.5
ohm, turn_on_ps from 297 to 284, turn_off_ps from 250 to 263, injection_mv from -47.7 to -53.1,
and stress_max stayed at 1.13 V. In the hold bench (bootsw from its schematic, OTA extracted)
error_pct went from 0.0222 to 0.0224% at tt and from 0.0319 to 0.0312% at ss_hot, and
settling_ns from 12.31 to 12.33 ns at tt and from 18.045 to 18.052 ns at ss_hot. The bootstrap
fault's patch now cuts the new capacitor to a tenth (5.8 um a side).

The bench changed on the way. With the capacitor at a tenth, the single switch passed 42 nA
against the 10 mV across it, because leakage into its output outweighed a channel that never
turned on, and the figure came out negative, not large. The bench now drives two switches from
one input with 10 mV across each in opposite directions and divides by the difference of their
currents, so the leakage cancels. With the capacitor at a tenth it reads 6.0e7 ohm, and with
XMS cut to one finger 221.9 ohm (both faults of signoff/bootsw.toml).

fa_caps: Metal3 area of the unused stubs
----------------------------------------

What failed: the first `signoff run signoff/fa_caps.toml` failed DRC with four M3.d errors (Metal3
area under 0.144 um2) on the drawn layout.

Cause: draw_transistor brings every terminal out as a 0.3 by 0.3 um Metal3 stub. The reset gate
crosses the axis on its Metal1 bar, so nothing joined its stub, and the substrate tie's stub was
not used either.

Fix: the gate stub's pad is grown to 0.3 by 0.5 um and the substrate tie is drawn without a stub
(layout/fa_caps.py). The next run had no DRC error.

Model bench: a second load on p1ab moved the switch figures
-----------------------------------------------------------

What failed: when the model bench first took its sampling capacitor from the fa_caps leaf, the
capacitor's instance had its reset gates on the clock p1ab, and the switch run's figures moved:
sfdr_db from 95.1125 to 95.1101, flip_ohms from 27.5768 to 27.5738, hold_delay_ps from 626.674 to
627.74 and switch_ohms_max from 28.8705 to 28.8779 (model bench, tt, OTA extracted, fa_caps from
its schematic). The reset and the capacitance figures kept their digits.

Cause: the two extra reset gates loaded the clock buffer that also drives the switches' phases.

Fix: that instance's gates are grounded, since the capacitance run only needs the plate ramp.
Every figure then agreed with the run before the change to its printed digits.

fa_caps: a clock coupling limit set from the schematic missed a broken shield
-----------------------------------------------------------------------------

What failed: the row caps_clock_coupling was first set at 15 fF, the reset device alone on the
schematic (13.6 to 14.0 fF over the five corners) and 1 fF for the wiring. The extracted leaf read
12.9 to 13.2 fF, below the schematic. A trial layout with p1ab brought down beside the summing
node's Metal3, with no vcmi line between, read 13.49 fF at tt and 13.61 fF at ff_cold and passed
(caps bench, extracted layout).

Cause: the extracted reset devices give less gate coupling than the schematic's. signoff's
extraction sets pre_layout=0, which shortens the kit's overlap length (lov), and splits the device
into eight single-finger devices. With the wiring capacitors taken out of the extracted netlist the
reset alone gives 12.51 to 12.78 fF over the corners, against 13.59 to 13.99 fF on the schematic
(scratch runs of the caps bench).

Fix: the limit is now that extracted device's 12.8 fF and 0.6 fF for the wiring, 13.4 fF, which the
drawn leaf meets (13.20 fF at ff_cold). The trial is kept as the fault
tests/faults/fa_caps_shield.patch, which reads 13.34 to 13.61 fF and fails the row at every corner
but ss_hot.

Note that the figure holds only against signoff's own extraction. The finger-merged netlist of
`make extract` (build/extracted/fa_caps_merged.spice) gives 9.57 fF at tt and 9.43 to 9.69 fF over
the corners with the same wiring, since one eight-finger device couples less than eight
single-finger ones. The kit's parameters divide the fringe term cfrw by ng, which is the likely
reason. It was not traced further. A row moved to the merged netlist needs a new limit.

Model bench: the drawn plate's load counted as sampling capacitance
-------------------------------------------------------------------

What failed: with the drawn fa_caps in place of its schematic (a scratch copy of signoff/sha.toml
with a layout key for fa_caps and the finger-merged extraction, model bench at tt, OTA extracted),
the model bench read a sampling capacitance of 1.01326 pF against 1.00259 pF on the schematic.

Cause: the bench took the current from the source that ramps the plate, so the plate's own
capacitance to the substrate (7.49 fF extracted) and to the other nets counted as sampling
capacitance. That load is driven by the switches and holds no charge that reaches the output.

Fix: the current is now taken where it leaves the summing node. The same scratch run then read
1.00487 pF, the capacitor and the 2.28 fF of wiring between plate and summing node. On the
schematic every figure of the model bench kept its printed digits (tt, with the OTA extracted and
with every block from its schematic), and so did every figure at ss_hot, ff_cold and ff_hot (OTA
extracted). At ss_cold the input switch's resistances moved by up to 0.012% and sfdr_db from
89.3096 to 89.3086 dB. That is the transient's time-step control: with reltol at 3e-5 in place of
1e-4 the switch runs before and after the change (scratch copies of their decks) gave the same
seven resistances to six digits, while the run before the change alone moved by 0.03% from its
figure at 1e-4.

bootsw: stress beyond the rails at 1.32 V on the extracted switch
-----------------------------------------------------------------

What failed: with the drawn bootsw extracted, the block bench's row bootsw_stress read 1.379 V at
ss_cold_high against 1.32 V, and 1.371, 1.371 and 1.368 V at ff_cold_wcs, ff_cold and ff_hot
(`signoff sim benches/blocks/crossings.toml bootsw --corner
tt,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_cold,ff_hot` on e8f9fe9, extracted bootsw,
clkbuf from its schematic). The worst device was XRP at every one of those corners (the scratch
copy of the deck below).

Cause: we saved the waveforms in a scratch copy of the bench deck (same cells, ss_cold_high) and
took each device's three voltages apart. XRP's 1.379 V is drain to source. The release node dips
59 mV below vss at the falling edge of ph (49.32 ns), while ph falls from 1.32 to about 0.75 V. In
that window XRP is not yet on and only the weak XRN (0.5/0.4 um) holds release, so the charge
that ph pushes through the gate-drain overlap of XRN and XRP and through the wiring pulls it under
vss. At the rising edge the same path lifts release 39 mV above vdd (XMB and XRN, 1.359 V), and it
lifts pgate, held by the 0.5 um XMP, 35 mV above vdd through XMN (XMT, XMF and XMP, 1.366 V).

The extraction put 1.63 fF between ph and release and 1.11 fF between ph and pgate. The release
and ph tracks are not neighbours (3.9 and 5.85 um up the channel). The coupling comes from the
stubs: the drawing brings out source, drain and gate in that order, so the drain stub of XRN, XRP
and XMN runs beside the ph stub all the way to the channel. Deleting the 1.63 fF from the scratch
netlist took the dip from 59 to 34 mV, so the wiring gave about 40% of it and the overlaps the
rest. An ideal 3 fF from phb to release took it to 11 mV.

The clocks themselves leave the rails too. p1b rises to 1.357 V at 75.22 ns, while p1 has not yet
moved: its input (ph1_mid in clkbuf) is rising and kicks it through the output inverter's
overlap. p1 dips 23 mV under vss after its falling edge. These alone put XKN at 1.356 V and XRP's
gate to source at 1.343 V, whatever the switch does.

Attempts, each on the extracted switch with the command above:

1. Two dummies on release with phb on their gates and source and drain both on release, an NMOS
   and a PMOS of 1/0.5 um, whose channels take an opposite charge from phb at each edge (114ddfc).
   XRP fell to 1.345 V at ss_cold_high and the row to 1.360 V there, but the worst became 1.363 V
   at ff_hot (XKN and XKP, keep 26 mV over vdd at turn-on while p1b was 17 mV under vss, from
   scratch waveforms). The added load on release slowed the switch at ss_hot_bcs: turn-on from 312
   to 356 ps and the worst on-resistance from 38.3 to 41.0 ohm. signoff/bootsw.toml passed (40.4
   ohm at ss_hot). Scratch variants showed that the PMOS dummy added nothing and that an NMOS
   dummy alone of 0.5/0.5 um reached 1.366 V at ss_cold_high (pgate) with a turn-on of 330 ps at
   ss_hot_bcs. Not kept.
2. No new device. XMN, XRN and XRP are drawn with source and drain exchanged, so that the stub of
   vss, vdd or the bottom plate lies between each drain stub and the ph stub (e554ed2). The
   extraction then gives 0.53 fF from ph to release and 0.31 fF from ph to pgate. Kept.

The kept layout, from the command above (extracted bootsw):

============  ===========  ==========  ==============  =============  ==============
corner        stress (V)   worst       on-resistance   turn-on (ps)   turn-off (ps)
              before       after       before, after   before, after  before, after
============  ===========  ==========  ==============  =============  ==============
tt            1.252        1.230       23.3, 23.5      185, 183       206, 195
ss_cold_high  1.379        1.358       18.8, 19.0      170, 168       205, 195
ff_hot_low    1.123        1.108       29.0, 29.3      195, 192       193, 183
ss_hot_bcs    1.134        1.119       38.3, 38.8      312, 310       313, 296
ff_cold_wcs   1.371        1.352       16.4, 16.5      115, 114       144, 137
ff_cold       1.371        1.352       17.7, 17.8      117, 116       139, 132
ff_hot        1.368        1.350       20.1, 20.2      128, 126       143, 136
============  ===========  ==========  ==============  =============  ==============

The stress figures before the change at corners other than ss_cold_high come from the scratch
copy of the deck with the extraction of e8f9fe9, which gave the command's 1.379 V at ss_cold_high
to the digit. signoff/bootsw.toml still ends SIGNOFF PASS, with 40.5 ohm at ss_hot, and the cell's
area is unchanged at 1096 um2.

The sample-and-hold barely moves (`signoff sim signoff/sha.toml hold --corner tt`, OTA, bootsw and
fa_caps extracted): error_pct from 0.024442 to 0.024397%, offset_uv from 6.8979 to 6.9427 uV and
settling_ns from 13.453 to 13.431 ns.

The row is still missed. At ss_cold_high the release node now dips 36 mV (XRP 1.356 V), and three
other paths sit within 3 mV of it: the bottom plate 44 mV under vss at turn-on while the gate
draws its charge from the capacitor and XMB, its release already falling, holds the plate loosely
(XMN and XKQ, 1.358 V), the gate 1.357 V over the plate at turn-off (XMI and XMF), and p1b's own
overshoot (XKN, 1.356 V). That last one is set by clkbuf and not by the switch, so the row cannot
go below about 1.356 V at ss_cold_high while the clocks overshoot as they do.

Model agreement with the switches and capacitors drawn
------------------------------------------------------

What failed: model_agreement in the CI run of 49f4821 (OTA, bootsw and fa_caps extracted): the
model's 0.1% settling time is 13.8% long at tt (15.34 against 13.48 ns), 42.7% at ss_cold (12.71
against 8.90 ns) and 13.3% at ff_cold (13.00 against 11.47 ns), and within 0.9% at ss_hot and
3.5% at ff_hot.

Cause: as in the entries above. Both steps reach the 0.5 mV band on the slow tail of the DFC
doublet, where a few microvolts move the crossing by nanoseconds. At ss_cold the transistors'
step now enters the band early (8.90 ns, from 8.82 ns in the CI run of 6161fde), while the
model's, from the frozen hold state, moved from 10.32 to 12.71 ns with the drawn switches and the
larger bootstrap capacitor. Each netlist change moves the figure by several percent at some
corner, in either direction.

Not fixed: no new model attempt was made. The row stays in signoff/pending with these figures.

Model agreement with stage 1 at 1.5 times its current
-----------------------------------------------------

What failed: model_agreement at two corners once stage 1 ran at 1.5 times its current (gm1
1.73 mS into the same 2 pF of Cm1) and Cm2 was 0.71 pF (commit 5fa7d17). The model bench with
the model of that commit, which took its linear step from the loop bench's measured loop gain,
gave the first pair of columns below; the model of this entry gives the second. Every run is
`signoff sim signoff/sha.toml model --corner CORNER` in the work tree, OTA, bootsw and fa_caps
extracted, the other blocks from their schematics.

========  =====================  =====================  ===========================
Corner    Model before (ns)      Model now (ns)         Transistors (ns)
========  =====================  =====================  ===========================
tt        9.19 (18.7%)           9.04 (16.7%)           7.74
ss_cold   7.90 (15.5%)           9.69 (3.6%)            9.36
ss_hot    9.72 (2.6%)            9.68 (2.9%)            9.97
ff_cold   7.69 (6.6%)            7.77 (7.8%)            7.21
ff_hot    8.99 (27.6%)           9.66 (37.2%)           7.04
========  =====================  =====================  ===========================

What changed: the model's linear step now comes from the OTA's own equations instead of the
measured loop gain. The bench prints the OTA's devices at an operating point of the open-loop
deck with its DC loop holding the output at +0.5 V, where the step settles, and measure/amplifier.py
reads them by connectivity into the four nodes of eq. 7 of "High-Speed Three-Stage Operational
Transconductance Amplifiers for Switched-Capacitor Circuits" (Section III.A): the stage-1 output,
o2, node 4 and the output, each with its gm, conductance and capacitance (wiring included), the
two halves averaged. The pull-up XM12/XM13 is driven from the other stage-1 output, so its
transconductance (about 7 mS) adds to the path through o2; eq. 7 leaves it out. A second run
measures what the neighbours put on the outputs and on o1 with the OTA left out (3.40 and 0.145 pF
per side at tt, with the summing nodes held, so beta Cs comes off the first). Slewing runs at
Itail1/(2 Cm1) from the same operating point (91.8 V/us at tt against 96.5 V/us from the slew run).
The equations reproduce the block runs: their DC gain lies within 0.5% of the ol bench's at every
corner (mid-scale), and beta A lies within 0.05 dB and 1 degree of the loop bench's loop gain at its
crossover at every corner (loop_error_db, loop_error_deg).

The equations also explain the slow term that the loop carries. Below the DFC's corner (127 MHz
at tt) node 4 makes Cm2 a Miller capacitance of 12.2 pF at o2, and the path through o2 falls to
the pull-up's at gm2 gm3/(gmp Cm2 (1 + gm4 ro4)), 38 to 41 MHz at the five corners. The output
pole (gds10 + gds12)/(CL + Cm1) lies at 27 to 30 MHz. The loop pairs them: at the held level the
exact open loop holds a zero at 27.68 MHz and a pole at 27.70 MHz at tt (30.09 and 30.42 MHz at
ff_hot), and the closed loop a pole at 27.67 MHz, so the doublet nearly cancels and its tail hangs
on how far apart the two lie (20 kHz at tt, 330 kHz at ff_hot).

Cause: the model follows the frozen hold state, and the real step settles differently in three
ways that no block run shows.

1. Overshoot after slewing. At tt the transistors overshoot by 10.8 mV at 5.2 ns and come back
   to +0.16 mV at 8 ns. The model, slewing and then following the linear step from the point
   where its slope falls to the slew rate, overshoots by 17.4 mV at 4.5 ns and undershoots to
   -0.68 mV at 8 ns. The frozen state's own small-signal step does the same (3.8% and
   -1.3e-3 of the step), so the difference lies in how the real step leaves slewing. The
   transistors' slope falls steadily from 205 V/us (differential) at 1.25 ns, when the error is
   still large. The stage-1 tail is not constant while it slews: the tail node rises from 113 to
   180 mV at 1.5 ns with XMT1 below its Vdsat, and its reference itail1 goes from 435 to 503 mV
   at 0.6 ns and to 423 mV at 2 ns (scratch copy of the step deck with those nodes saved).
2. Memory of the previous level at ss_cold. There the o2 equaliser measures 1.41 kohm in the
   track state (82 ohm at tt), and with the DFC's Miller capacitance o2 keeps a 10 ns time
   constant in track. The end of track still holds -11.5 mV on o2 and +229 mV on node 4 from
   the previous level (scratch copy of the step deck with those nodes saved). The transistors'
   20 mV step has a tail of 2.5e-3 of the step at 10 ns that the frozen state lacks, and the
   1 V step a tail that peaks at +0.451 mV, 49 uV inside the band.
3. The hold edge's common-mode transient at ff_hot. The frozen state's small-signal step has a
   tail of -0.3e-3 of the step at 12 ns, and so has the model (-0.43 mV at 10 ns), but the
   transistors' 20 mV and 1 V steps have none. In the real hold the outputs' common mode falls
   by 14 mV from 4 to 24 ns and node 4's by 28 mV from 3 to 12 ns, with the halves 0.25 V apart,
   which is where a term proportional to the level can come from (the same scratch deck at
   ff_hot). It was not traced further.

Attempts (replays on the runs' tables, in scratch scripts that were not kept):

1. The same equations at mid-scale instead of the held level: 11.2, 17.6, 9.6, 6.1 and 33.7% at
   tt, ss_cold, ss_hot, ff_cold and ff_hot (before the o1 load was counted).
2. Stage 1 as tanh(2 gm1 vid/Itail1) inside the nodal equations, integrated in time, so that
   slewing and its end come out of the pair's saturation: started at the hold delay the step
   is about 1 ns late, since o1 must first move by about 80 mV, which the transistors do while
   the flip switch turns on. Started at the hold edge: 2.9, 13.2, 6.4, 12.9 and 40.9%. The
   start is a choice and not a block figure; the flip switch's conductance from the switch run,
   with 10 mV across it, starts the step 0.3 ns later than the transistors' switch with 0.25 V.
3. The memory of cause 2 carried as an initial state of the nodal equations at ss_cold, from the
   saved end-of-track values: a tail of +0.85 mV at 10 ns against +0.39 mV, and 13.5 against
   9.36 ns.

On the design of 2f88162 (stage 1 at 1.25 times its current, Cm2 0.69 pF, node 4 equalised in
track) the same model gives 8.09 against 9.18 ns at tt (11.9%), 10.79 against 10.42 at ss_cold
(3.6%), 10.08 against 10.39 at ss_hot (3.0%), 9.33 against 8.86 at ff_cold (5.4%) and 12.35
against 11.19 at ff_hot (10.4%), model bench at each corner, extracted.

With cmfb23's share capacitors at 80 fF (f9f134f, CI run on a clean clone, OTA, bootsw and fa_caps
extracted) the row is met at every corner: 9.99 against 9.20 ns at tt (8.5%), 10.69 against 10.48
at ss_cold (2.1%), 10.08 against 10.66 at ss_hot (5.5%), 9.41 against 9.01 at ff_cold (4.4%) and
12.51 against 11.55 at ff_hot (8.2%). The model's own figure moved more than the transistors'
with the share capacitors (at tt from 8.09 to 9.99 ns, against 9.18 to 9.20 ns), and that move was
not traced, so the row is met without a margin we can explain. The model of this entry is kept,
since it reads as its equations and takes every figure from a block run at the corner. What would
make the agreement robust lies in the circuit: a hold that starts in
its steady state (the tail reference and the common modes of the outputs and node 4), an o2
equaliser that clears o2 at ss_cold against the DFC's Miller capacitance, and a doublet whose tail
sits well inside the band at every corner, so that the transistors' figure stops hanging on tens of
microvolts.

The slow tail of the held step
------------------------------

What failed: the held step reached the 0.1% band on a slow tail. At tt it was still -0.7 mV
after 10 ns and crept into the band at 13.4 ns (CI run of 7c3aadf, OTA extracted), and the
model's loop fit put a pole-zero pair at 9.6 to 24.8 MHz, 0.5 to 2% apart. It was not the DFC
doublet of the paper: ro4 is about 1.3 kohm at code 3, which puts 1/(ro4 (Cm2 + C4)) near
150 MHz, above the loop crossover.

How it was traced: one path of the hold loop broken at a time, on the work tree of e60fcef with
stage 1 at 1.5 times its current and Cm2 at 0.71 pF, where the tail is clearest. Hold bench at
tt, every cell from its schematic (`--schematic`), scratch copies of the work tree. The error of
the +0.5 V held step against its end-of-hold value, in mV:

==================================================  ======  ======  ======  ======  ======
Variant                                             8 ns    10 ns   12 ns   16 ns   20 ns
==================================================  ======  ======  ======  ======  ======
as built (Cm2 0.71 pF)                              +0.145  +0.164  +0.247  +0.106  +0.037
10 kohm across o2p and o2n (o2's conductance)       -0.025  +0.021  +0.146  +0.060  +0.021
DFC units' NMOS gated by o2's common mode           -1.968  -0.642  -0.213  -0.024  -0.002
Cm2 0.85 pF                                         +0.772  +0.481  +0.480  +0.228  +0.084
Cm2 0.6 pF                                          -0.606  -0.206  -0.003  -0.006  -0.001
stage-3 pull-ups gated by vref1 (no feedforward)    the loop oscillates
==================================================  ======  ======  ======  ======  ======

With the DFC units' NMOS gated by o2's common mode, gm4 no longer acts on the differential
signal, and the step becomes a single exponential of 1.7 ns with no tail (the ratio of its error
over each 2 ns is 3.0 to 3.3 throughout). More conductance at o2 leaves the tail as it was, and
the tail's size and sign follow Cm2.

Cause: below its corner 1/(ro4 (Cm2 + C4)), about 150 MHz, the DFC stage does not damp o2. It
multiplies Cm2 by its own gain, and o2 sees about Cm2 (1 + gm4 ro4), near 10 pF. gm4 ro4 is one
unit's intrinsic gain, so that capacitance is the same at every code. The stage-3 pull-ups carry
the stage-1 signal straight to the output (gmp about 7 mS), and with the slow path through o2
they give the stage 2-3 transfer a zero at gm2 gm3/(gmp Cm2 (1 + gm4 ro4)), 35 to 50 MHz, below
the loop crossover. The closed loop puts a pole beside that zero, and the pair settles as a tail
whose size and sign are set by how far apart they lie. The trim's damping conductance gm4 Cm2/(Cm2 +
C4) only acts above the DFC's corner, which is why the code moved the step so little.

Fix: the pair is cancelled rather than removed. Stage 1 now runs at 1.25 times its current
(gm1 about 1.44 mS into the same 2 pF), which moves the closed-loop pole up toward the zero, and
Cm2 is set where the two meet. Hold bench at tt on the work tree of b704e30 with node 4's
equaliser drawn beside stage 2 (OTA, bootsw and fa_caps extracted), error at 12 and 20 ns in mV:

=========  ======  ======  ===========
Cm2 (pF)   12 ns   20 ns   0.1% (ns)
=========  ======  ======  ===========
0.6        -0.466  -0.050  12.53
0.65       -0.253  -0.027  8.87
0.69       -0.101  -0.007  9.19
0.73       +0.041  +0.013  9.54
=========  ======  ======  ===========

Cm2 is 0.69 pF. At ss_hot the step then has -0.068 mV left at 14 ns and settles to 0.1% in
10.4 ns (same work tree, extracted). The cancellation follows the bias currents, since the zero
and the pole both scale with the devices' gm, but it is a cancellation: taking the pair out
altogether needs the DFC's corner well below the crossover, so that gm4 acts as a conductance
across the loop's band, with the gain of the DFC from o2 kept at or below stage 3's so that node 4
stays in saturation at full swing. That is a new design of the DFC stage, not made here.

Node 4 carried the last level into the hold at ss_cold
------------------------------------------------------

What failed: at ss_cold every code's 20 MS/s residue was positive and shrank as units were added,
the tester picked code 7, and the 40 MS/s stretch row gave 0.63%. The model bench's operating
point at ss_cold showed o2 and node 4 still holding the previous level at the end of track
(-11.5 mV on o2 and +229 mV on node 4, model bench on the work tree of 5fa7d17, OTA extracted).

Cause: node 4 had no equaliser. Its level only decays through ro4 into Cm2 and o2, and at ss_cold
the o2 equaliser itself is weak (1.41 kohm against 82 ohm at tt), so each hold started from a step
on node 4 that the loop then settled as a slow tail through Cm2.

Fix: an NMOS equaliser across node 4 in track (XEQ4N, 6/0.13 um). A few kilohms clear node 4
within the 23 ns of track, so it needs no PMOS. The trim bench at ss_cold on the schematic (work
tree of b704e30 with a 12 um NMOS and PMOS pair) went from a pick of 7 and a 40 MS/s error of
0.32% without it to a pick of 2 and 0.036% with it; the tester then sees an inside minimum of its
worst difference over the codes.

Node 4's equaliser drawn beside the input pair
----------------------------------------------

What failed: with XEQ4N drawn in the first row, beside the input pair, the held step lost 0.2% of
its gain at every corner (trim bench error 0.14 to 0.15% against 0.1, and the hold bench's step
never entered the 0.1% band), while the schematic held 0.016% at tt (hold bench, work tree of
b704e30, extracted and `--schematic`).

Cause: node 4's tracks then ran beside the inputs, and the extraction gave 1.35 fF from inp to
n4p and from inn to n4n. Node 4 swings at the DFC's gain times o2, so that capacitance is a second
feedback path into the summing node and moves the closed-loop gain.

Fix: XEQ4N sits on the axis of the stage-2 load row, next to the DFC rows where node 4's rails
already run. The extraction has no capacitance left between node 4 and the inputs, 0.29 fF to o1
and 1.7 fF to the output of the same side. The core is 115.5 by 136.7 um (15 789 um2).

Output common-mode margin at code 7 with a faster stage 1
---------------------------------------------------------

What failed: with cmloop judged at every code, cm_pm_stage23 at ss_cold fell to 43.2 degrees at
code 7 once stage 1 ran at 1.5 times its current (46.9 at 7c3aadf's current), against 45.

Cause: the output loop's phase falls through 180 degrees between 1 and 10 MHz and then stays near
-125 degrees up to 100 MHz, so its margin grows with its crossover (about 20 to 25 MHz). The faster
stage 1 costs phase in that loop, by a path that was not traced, and each code adds DFC units at
o2 and costs about 0.8 degrees.

Attempts (cmloop at ss_cold, OTA extracted, scratch copies of the work tree; the older runs judged
code 3 alone):

=================================================================  ====  ==========
Change                                                             Code  pm23 (deg)
=================================================================  ====  ==========
stage 1 at 1.5 times                                               3     43.2
the same with cmfb23's inverter at 1.5 times its current           3     40.6
stage 1 at 1.25 times                                              3     47.0
1.25 times with the stage-3 pull-ups widened                       7     43.3
the same with the stage-1 tail reference at 156 uA, not 125        7     43.1
the same with the sense capacitors at 10 by 10 um                  7     46.0
1.25 times with the sense capacitors at 12 by 12 um                7     48.6
=================================================================  ====  ==========

Fix: stage 1 at 1.25 times its current and cmfb23's sense capacitors at 12 by 12 um (about 220 fF
by their area, 11% of the 2 pF load). With node 4's equaliser the row gives 49.4 degrees at ss_cold and 47.7 at
ss_hot (work tree of b704e30, extracted).

DFC devices out of saturation at full swing
-------------------------------------------

What failed: the own row dfc_headroom (least Vds - Vdsat of the conducting DFC devices while the
output holds +0.6 V or -0.6 V, default code and code 7). In the CI run of ad7d2f3 (OTA, bootsw and
fa_caps extracted) it gives -20.5 mV at ss_cold and -53.9 mV at ss_hot, with 81.0 at tt, 120.2 at
ff_cold and 9.4 at ff_hot. Stage 3's own pull-ups are 50.2 mV into triode at ss_hot.

Cause: at 1.08 V each output swings to 0.84 V, which leaves 0.24 V for the pull-ups, designed at
gm/ID 7 (about 0.27 V of Vdsat), and the DFC PMOS on the high side of node 4 has the same density.

Attempt: the pull-ups XM12/XM13 at 140 um (gm/ID about 9), the DFC units' XMP at 7 um and the
vref1 replica at 3.5 um, the same densities. The DFC margin rose to 26.8 mV at ss_cold and 11.3
mV at ss_hot, but fell to -35.9 mV at ff_hot, where node 4 sits about 250 mV under the output
level. The wider pull-ups also moved the doublet of the held step (a larger gmp lowers its zero):
the hold bench's 0.1% settling at ss_cold went from 9.35 to 15.1 ns, and the trim's exhaustive best
moved away from the tester's pick at tt (6 against 0). Not kept; the row stays in signoff/pending.
Closing it needs node 4's level set by a replica of its own, as well as the wider devices, and a
new placement of Cm2 for the new gmp.

Trim pick against the exhaustive sweep once the tester sees damping
-------------------------------------------------------------------

What failed: with stage 1 faster and node 4 equalised, the tester's worst difference has an
inside minimum at tt and ss_hot (code 2 at both), but trim_code misses at tt: the exhaustive best
is code 0, two steps away. At ss_cold the tester still picks 7 and at ff_cold and ff_hot 0
(trim bench on a36864a, OTA, bootsw and fa_caps extracted).

Cause: the exhaustive sweep judges each code's 20 MS/s error against the ideal input, which holds
the static error of the held level: -73 uV at +0.6 V and +58 uV at -0.6 V at tt, a gain error of
about 0.011% that 1/(A beta) sets. The 20 MS/s residue at tt falls from +25.9 uV at code 0 to
-29.5 uV at code 7, 4 to 14 uV a code, so the least damped code always cancels the most of the
static error and wins, while the tester, which compares with its own 5 MS/s level, picks the code
whose residue is smallest. The two meet only when the static error is small against the residue's
change per code, or when every code's 20 MS/s error lies within the tie band (11.5 uV at tt).

Attempts (trim bench at tt, extracted; the first three on 2f88162 and scratch copies of it):

==============================================  ===========  ===============  ========
Change                                          Tester pick  Exhaustive best  Distance
==============================================  ===========  ===============  ========
Cm2 0.69 pF, cmfb23 share capacitors 50 fF      3            0                3
Cm2 0.73 pF                                     6            0                6
node-4 equaliser at 12 um                       3            0                3
as built: share capacitors 80 fF (a36864a)      2            0                2
==============================================  ===========  ===============  ========

Without node 4's equaliser (a scratch copy with stage 1 at 1.25 times and the larger cmfb23
sense capacitors) the tester picked 0 at tt, ss_hot, ff_cold and ff_hot, where the exhaustive best
was 0 too, and 7 at ss_cold against an exhaustive best of 2. Closing the row with the tester inside
the range needs a static error about six times smaller (some 16 dB more DC gain), or a 20 MS/s
residue that is settled at every code to within the tie band.

Output common mode after power-up with the larger sense capacitors
------------------------------------------------------------------

What failed: with cmfb23's sense capacitors at 12 by 12 um and the share capacitors left at 50 fF,
startup_common_mode gave 32.1 mV at ss_hot against 30 (startup bench on 2f88162, OTA, bootsw and
fa_caps extracted; 17.1 mV at ss_cold).

Cause: each share moves the control node by the share capacitor's part of the charge on the sense
capacitors. At 50 fF against about 220 fF a share removes about a fifth of the error, where 50 fF
against 97 fF removed a third, so the switched-capacitor loop needs more holds after power-up.

Fix: the share capacitors at 7.2 by 7.2 um (about 80 fF), which removes about a quarter per share
and keeps most of the larger sense capacitors' gain in the hold state's loop. In scratch runs on
a copy of the work tree the row gave 8.8 mV at ss_hot and 5.9 mV at ss_cold, and cm_pm_stage23 47.3
degrees at ss_cold and 46.6 at ss_hot (code 7, against 48.0 and 46.5 before).
