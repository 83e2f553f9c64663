Design review
=============

The plan of the sample-and-hold was broken by reading and hand calculation before any design work,
and again by a second reading of the plan against the requirements. Figures in the failing cases are
hand figures from those readings; figures in the last two columns come from the schematic runs
named. Each row below is a failing case that held for the plan, with what we changed and the
bench, row or test that now shows it. A row marked "not yet covered" belongs to a part that is not built; it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain transmission gates at the output common mode barely conduct at ss_cold (1.08 V,
       -40 C), which puts a pole of tens of kilohms and 1 pF inside the loop. An NMOS reset to
       vcmi has only 0.24 to 0.36 V of Vgs.
     - high
     - Every mid-rail switch in fa is a bootsw. The summing-node resets are PMOS.
     - circuits/fa.spice; hold and loop at every corner; bootsw block bench prints the
       on-resistance at 0.3, 0.6 and 0.9 V from a transient (benches/blocks/bootsw.spice).
   * - R2
     - A gm4 device gated by the stage-2 output against a separate trimmed load puts node 4
       into triode at one end of the code range and the load at the other, so the trim is not
       monotonic.
     - high
     - The DFC stage is built of unit replicas of the stage-3 half circuit, 4 fixed plus 1, 2
       and 4 switched, so both devices scale together.
     - loop prints node 4 and the DFC current of every code step on the extracted OTA; row
       gm4_monotonic fails when the DFC current does not rise with the code. The OTA block bench
       prints gm4, ro4 and the DFC devices' margins on the schematic.
   * - R3
     - With too fast a loop the 20 MS/s error is far below the simulator's resolution, so the
       pick and the exhaustive best come from numerical noise.
     - high
     - The settling benches measure their resolution by a rerun at half the maximum step.
       Codes within twice it are tied, ties go to code 3.
     - hold and trim print resolution_mv; tests/test_pick.py gives a distance of 0 for equal
       errors plus small noise, in both orders.
   * - R4
     - The DFC doublet at 1/(2 pi ro4 (Cm2 + C4)) was missing from the loop budget; a low ro4
       takes the phase margin at code 7 toward zero.
     - high
     - No diode load on the gm4 stage and unit L of 0.3 um for a high ro4.
     - loop prints ro4 at every code; rows pm_every_code and pm_trimmed.
   * - R5
     - A DC sweep leaves the bootstrap capacitor open, so it cannot show a bootstrap fault.
     - high
     - The model takes the switch on-resistance from a transient with the clock running.
     - The model bench measures the input switch at seven levels from a transient with clkbuf
       running, and the [[fault]] tests/faults/bootstrap_capacitor.patch must fail the sfdr row:
       model.sfdr_db falls from 101.5 to 9.9 dB at tt under it (model bench at tt).
   * - R6
     - Frozen in hold, the switched-capacitor control nodes see only capacitors, so the
       operating point is undefined, or with 1 Gohm to a fixed level the loop is open at DC.
     - medium
     - Each floating node of a small-signal deck gets a resistor from the level its refresh
       converges to: the sensed common mode plus vb - vref on the control nodes and 0.9 vdd above
       the input on the bootstrapped gates, through 3.3 Mohm because gate leakage moved cm1 by
       213 mV through 1 Gohm (ol bench at tt, schematic); the summing nodes get 100 Mohm to vcmi, and
       every path is noiseless (benches/common/sha_state.spice).
     - ol, loop, cmloop and noise print op_error_mv against a short hold transient, with
       rows of at most 10 mV; tests/test_opcheck.py feeds a garbled operating point, which fails.
   * - R7
     - Without feedback in track any offset drives the outputs to a rail, so hold starts from
       overload.
     - medium
     - A bootstrapped ph1 equaliser shorts outp to outn in track.
     - hold prints track_out_mv and track_o1_mv at the end of every track phase.
   * - R8
     - The trim range did not cover the likely drift of the damping factor.
     - medium
     - gm4 = (4 + code) units, 0.57 to 1.57 of the code-3 value.
     - trim prints the error and the tester's worst difference of every code, and edge_pick;
       row trim_pick (1 to 6) fails on a pick at the edge. The untrimmed damping factor is not
       printed.
   * - R9
     - The slew rate was a differential figure used per side.
     - medium
     - The budget uses Itail1/(2 Cm1) per side.
     - hold prints slewing_ns (tests/test_held.py checks the measure on a known ramp);
       tests/test_model.py checks that the model slews each side at Itail1/(2 Cm1)
       (test_slew_rate_is_per_side, test_slewing_runs_at_the_per_side_rate).
   * - R10
     - The trim bench could take tens of minutes a corner.
     - medium
     - One transient a code with its own clock sequence at 20, 26 and 32 MS/s, one 5 MS/s
       reference a corner, a maximum step of 100 ps.
     - trim prints its run time (seconds); the README gives the CI time.
   * - R11
     - Integrating the hold .noise below the few-hertz pole of the open reset switch counts
       kT/C charge noise twice.
     - medium
     - Hold and track noise are integrated from 1 kHz to 10 GHz.
     - noise prints both parts and the band; tests/test_noise.py integrates a known
       single-pole spectrum.
   * - R12
     - A tester that compares single held samples lets noise pick the code: each difference
       carries about 255 uVrms (hand figure from the noise budget), more than what separates a
       well-damped code from a ringing one.
     - high
     - The tester procedure averages at least 1000 held samples per level, rate and code, and
       its tie band comes from their measured standard error. The noiseless simulation may use
       single samples.
     - trim/procedure.py (tester_pick); tests/test_trim.py runs it on seeded noise of 1000
       samples a level, rate and code, and fails on a doubled or halved band.
   * - R13
     - A tie band of twice the resolution grows as the simulation gets coarser, so a coarse run
       ties most codes and the trim_code row passes for any pick.
     - high
     - The trim search must resolve 0.02 mV.
     - Row trim_resolution (at most 0.02 mV) on trim.resolution_mv.
   * - R14
     - Equalising only the outputs lets an ordinary offset drive stage 1 and stage 2 to a rail
       in track, so hold starts with a recovery.
     - medium
     - The OTA equalises o1p-o1n and o2p-o2n in track as well.
     - hold_offset repeats the 20 MS/s step with +15 mV and -15 mV at the amplifier input (row
       offset_settling) and prints the stage-2 excursion at the end of track.
   * - R15
     - The 1 V step was undefined. With the equaliser returning the output to zero, each held
       value is a 0.5 V excursion, and dividing its error by 1 V halves the figure.
     - medium
     - The step runs between -0.5 V and +0.5 V differential in every bench, and each held
       error is divided by 0.5 V.
     - benches/common/sha_fixture.spice; tests/test_held.py checks 0.5 mV at 0.5 V as 0.1%.
   * - R16
     - Hold noise of 342 uVrms at tt and 85 C. Most of it comes from stage 2, the DFC units and
       stage 3 between 100 MHz and 1 GHz, which the budget left out.
     - high
     - The noise bench splits the hold noise by device group. Three attempts on stage 1, stage 2
       and the damping are recorded in doc/failures.rst; the row is not met.
     - noise prints its five largest groups and row noise_breakdown (the groups add up to the
       total within 5%); tests/test_noise.py feeds a known breakdown and a wrong total.
   * - R17
     - Bandwidth alone cannot close the noise row within the settling slack at ss_hot.
     - high
     - As R16; the slack is written down with the attempts.
     - noise_hot at every corner, listed in signoff/pending.
   * - R18
     - The output common-mode loop had 35 degrees at ff_hot, with an under-damped pair near
       18 MHz.
     - high
     - The pair was the stage-1 tail reference loop. Its current is 100 uA (25 before), so the
       tail follows the summing-node common mode.
     - cm_pm_stage23 at every corner; startup at every corner.
   * - R19
     - The tester's pick and the code of least 20 MS/s error lie apart, because the static
       error enters only the latter.
     - high
     - The tester procedure is built, and the range is placed on the tester's pick. The
       distance closed on the quieter OTA with the mirrored layout (see R26).
     - trim prints code, best_code and code_distance at every corner; row trim_code.
   * - R20
     - The code of least 20 MS/s error was 0 at both cold corners.
     - medium
     - gm4 = (6 + 2 code) units.
     - Row trim_pick (1 to 6) on the tester's pick.
   * - R21
     - A held level's error under mismatch measures the offset, not the settling.
     - medium
     - The mismatch row judges the step between consecutive held levels.
     - Row step_mismatch (10 samples at tt) on step_mismatch.step_error_pct.
   * - R22
     - A swapped cmfb23 polarity latches the small-signal benches' DC state, so cmloop stops with
       no figure.
     - medium
     - The fault is aimed at a transient in which the real switched-capacitor loop acts.
     - startup prints out_cm_mv, row startup_common_mode; the [[fault]] cmfb23_polarity must
       fail it.
   * - R23
     - The bootstrap keeper cascode saw 1.44 to 1.49 V for tens of ps.
     - medium
     - The keeper is pulled to the bottom plate and the plate is grounded first at turn-off.
       The keeper holds 1.34 V on the schematic. On the drawn switch, the drain stubs shielded
       from the ph stub took XRP from 1.379 to 1.356 V; the clock p1b's own overshoot from clkbuf
       (1.357 V at ss_cold_high) leaves the row at 1.358 V, which is listed.
     - bootsw block bench prints stress_* for every device; row bootsw_stress in
       benches/blocks/crossings.toml, listed in signoff/pending.
   * - R24
     - The block benches were stale and ran with their own corner table.
     - medium
     - Every block bench is brought up to date and runs by `signoff sim` on
       benches/blocks/crossings.toml; sizing/sim.py is removed.
     - doc/crossings.rst with each block's figures at the four crossings.
   * - R25
     - The first drawn OTA's halves were not mirror images. The 5 MS/s held error was 0.0104%
       with the schematic OTA and 0.0216% extracted at tt, a held offset of about 54 uV with no
       mismatch, and the wiring put about 210 fF on each of o2 and node 4. It covered
       64 160 um2.
     - high
     - layout/ota.py draws one half and places it again mirrored about one axis, with each pair
       of nets crossing once on side-by-side straps, and the capacitors over the device rows.
     - Row held_offset (hold.offset_uv, at most 15 uV at every corner); the goal of
       ota.area_um2 at most 16 000 um2 in signoff/ota.toml; `make extract` prints the p and n
       wiring and couplings (layout/symmetry.py, tests/test_symmetry.py).
   * - R26
     - The exhaustive best includes the static error, which every code from 3 up holds to within
       a few microvolts at 20 MS/s, so the least damped code wins where its residue cancels part
       of the static error, and the distance to the tester's pick stays large.
     - high
     - Analysis first: the trim bench prints each code's residue at 20, 26 and 32 MS/s and the
       static error of each level, and the datasheet sets the residue's change per code at the
       pick against the static floor at every corner.
     - trim prints residue*_code*_uv, static_plus_uv and static_minus_uv; the datasheet's trim
       tables; doc/failures.rst gives the analysis and the attempts. trim_code at every corner
       (met in the CI run of 68d7572, distances 0 and 1); trim_pick stays listed in
       signoff/pending.
   * - R27
     - The DFC units, stage 3 and the stage-2 pair gave 192 of the 267 uVrms of hold noise at tt,
       mostly above the loop crossover, and less damping raises the o2 noise, so the least damped
       code the tester may pick binds.
     - high
     - Less noise current at o2 and node 4 for the same damping, then a larger Cm1 for stage 1.
     - The noise bench runs every code from 1 to 6 and the row noise_hot takes the noisiest;
       cm_pm_stage1 and cm_pm_stage23 at every corner.
   * - R28
     - Splitting the model bench to shorten the bootstrap fault's rerun would leave one locked
       figure unprinted under the fault.
     - medium
     - One model bench, made shorter where it repeated work.
     - Both faults in signoff/sha.toml; the CI time is recorded in the README.
   * - R29
     - Drawing the sampling capacitors breaks a model bench that copies their lines from
       circuits/fa.spice, and the bootstrap fault then edits a schematic that no row simulates.
     - high
     - The model bench instantiates the fa_caps leaf from the netlist that signoff simulates, and
       the bootstrap fault's entry in signoff/sha.toml redraws and re-extracts bootsw (build
       `make extract`).
     - tests/test_model_bench.py (the leaf missing or its ports changed fails); the bootstrap
       fault in signoff/sha.toml, which must fail sfdr at every corner on the drawn switch.
   * - R30
     - Dropping fa's estimated wire loads when its leaves are drawn would remove the routes
       between leaves, which stay in undrawn parents.
     - medium
     - Keep the estimates of the routes between leaves and drop only those inside a drawn leaf.
       fa's plate, summing-node and output estimates are taken again from the drawn leaves' sizes
       (10, 8 and 20 fF in place of 20, 10 and 30 fF); sha's stay as they were.
     - circuits/fa.spice gives the floorplan behind each estimate; every row of signoff/sha.toml
       runs with the three drawn leaves extracted.
   * - R31
     - The model's amplifier had one gain at every output level, and its static error was
       1/(A beta) alone, half of what the transistors held.
     - medium
     - The model takes the held level from a DC sweep of the hold state and the offset from the
       hold's own response, at the same corner.
     - tests/test_model.py (a known third harmonic, the offset's response, both signs); sfdr at
       every corner; model_agreement at every corner, listed in signoff/pending while it misses at
       tt, ss_cold and ff_cold.
   * - R32
     - A new user's `make hold` on a fresh clone stopped at once, because only .ci/run built the
       Python environment.
     - medium
     - The Makefile builds build/venv from requirements.txt before any Python step, and .ci/run
       calls `make test` alone.
     - `make hold` on a fresh clone with an empty HOME (README, Running it).
   * - R33
     - A bootstrapped switch is not symmetric. The output equaliser, one bootsw from outp, gave
       outp alone its bottom plate's charge at every hold edge: 2.8 mV across the outputs, which
       the loop settled through the slow node-4 mode (94 uV at 12 ns, 19 uV at the end of the hold
       at tt).
     - medium
     - Two bootsw back to back, one bootstrapped from each output.
     - Row held_offset at every corner; model bench's held_offset_uv; doc/failures.rst
       (Differential kick of the output equaliser).
   * - R34
     - CI took 38 to 42 minutes, over its 30. Nearly all of a transient's time goes into the device
       models, and the 240 DFC unit devices (30 stacks a side, each with a node of its own) were
       nine tenths of the drawn OTA's devices after the finger merge.
     - medium
     - The units of one enable group in one row share the node between device and switch in the
       layout and the schematic, so each group extracts as one stack (73 devices in place of 265).
       The model bench runs its transistor runs side by side.
     - CI run of 6161fde (17 min 38 s, README); signoff/ota.toml LVS of the shared nodes;
       tests/test_layout_ota.py (a group split in its row or spread over two rows fails).
   * - R35
     - The drawn bootsw missed its own promise of under 50 ohm at the top of the input range at
       ss_hot (51.5 ohm, its own bench on the first extraction, commit 08d91e8): the extracted gate
       and boost wiring (18.5 and 16.2 fF, `signoff extract` of the kept layout) took more of the
       bootstrap charge than the schematic's estimate of the gate net.
     - medium
     - The bootstrap capacitor went from 0.4 to 0.5 pF; the on-resistance is 40.5 ohm at ss_hot
       on the extraction (CI run of 49f4821).
     - Row bootsw_on_resistance in signoff/bootsw.toml, with two faults (bootstrap capacitor at a
       tenth, main switch at one finger) that must fail it; doc/failures.rst.
   * - R36
     - The extracted fa_caps reset's gate coupling to the summing node depends on how its fingers
       are written: 12.66 fF with signoff's eight single-finger devices, 9.14 fF merged into one
       eight-finger device, and 13.81 fF on the schematic (fa_caps bench at tt on commit 86abc47,
       extracted and schematic). The kit scales a fringe term with
       the finger count, and pre_layout=0 shortens the overlap.
     - low
     - The rows of signoff/sha.toml simulate the merged netlist, as for the OTA; the leaf's own
       row, on signoff's split extraction, has its limit set from that extraction.
     - Row caps_clock_coupling in signoff/fa_caps.toml and its planted fault; the difference
       itself is not covered by a test.
   * - R37
     - The loop is over-damped, with its non-dominant pair far above the crossover: the model's fit
       at code 3 gave zeta 1.38 to 1.51 and 0.85 to 1.08 GHz against a crossover of 56 to 103 MHz
       (CI run of 7c3aadf), so the damping hardly moves the step and the trim has little to act
       on. A pair only twice above the crossover fails the other way at ff_cold.
     - high
     - The crossover is raised with stage-1 current at the same Cm1 (1.25 times, limited by the
       output common-mode loop at code 7, doc/failures.rst). The DFC's damping only acts above its
       corner near 150 MHz (doc/failures.rst, the slow tail), so zeta was not re-chosen from eq. 8;
       that needs a new DFC stage.
     - pm_trimmed and pm_every_code at every corner; the model bench prints zeta and the natural
       frequency of eqs. 8 and 9 and with the pull-ups included.
   * - R38
     - gm4 is not small: 16 to 30 units of 0.58 mS per side against gm3 of 12 mS. At code 7 the DFC
       units draw about 2.8 mA of the 5.85 mA at tt, and less damping has cost noise in this
       topology.
     - high
     - Not changed. The noise at o2 was not cut, so gm4 stays where the noise row allows; the trim
       range stays at 16 + 2 code units.
     - noise_hot at every corner at code 1; power at tt; signoff/pending (trim_pick).
   * - R39
     - The slow tail is not the paper's doublet (ro4 of about 1.3 kohm puts 1/(ro4 (Cm2 + C4)) near
       150 MHz), and raising ro4 would swing node 4 out of saturation at full scale.
     - high
     - Traced by breaking one path at a time: below its corner the DFC multiplies Cm2 by its own
       gain, and with the pull-ups' feedforward that puts a zero below the crossover, which the
       loop pairs with a pole. Cm2 (0.69 pF) is set where the pair cancels at the new stage-1
       current; a node-4 equaliser removes the track memory that gave ss_cold its tail.
     - doc/failures.rst (The slow tail of the held step; Node 4 carried the last level into the
       hold at ss_cold); row dfc_headroom on the DFC devices' margin at +0.6 and -0.6 V, which
       stays in signoff/pending.
   * - R40
     - The hold does not start in its steady state: the stage-1 tail reference's replica follows
       the summing nodes' kick at the hold edge by up to 120 mV. A fast loop on node 4's common
       mode would raise o2's common-mode impedance near the output common-mode loop's crossover.
     - high
     - A delayed copy of p1 returns the input switches' turn-off charge onto each plate while the
       plates and summing nodes float, so the sampled charge does not change and the kick the
       replica sees falls to a fifth. Node 4's common mode is left without a loop.
     - Row hold_edge_tail_reference (bench hold_edge) at every corner; cmloop at every code.
   * - R41
     - The picks at the ends of the range are not a drift of the damping with temperature: at
       ss_hot the step outlasted the 32 MS/s hold, and at ss_cold every residue was positive.
     - high
     - The step settles to 0.1% in 9.0 to 11.5 ns, within the 32 MS/s hold, at every corner (CI
       run of ad7d2f3), and node 4, which carried the last level into the hold at ss_cold, is
       equalised in track. The tester now picks code 2 at tt and ss_hot, but still 7 at ss_cold
       and 0 at ff_cold and ff_hot (signoff/pending, trim_pick).
     - trim_code at every corner; trim_pick in signoff/pending; the trim table in the datasheet.
   * - R42
     - Stage 1 alone sets the speed (1.15 mS into 2 pF); the 40 MS/s stretch gave 0.63% at ss_cold
       and 0.83% at ss_hot.
     - medium
     - Stage 1 at 1.25 times its current at the same Cm1, and node 4 equalised in track.
     - settling_40ms_stretch, printed at every corner.
   * - R43
     - The OTA's closed-loop block bench at ss_cold_high started with both outputs at 1.27 V and
       stage 2 cut off, a state a power-up could find.
     - medium
     - The sample-and-hold's start-up bench is run at ss_cold_high and ff_hot_low.
     - doc/crossings.rst; benches/blocks/crossings.toml.
   * - R44
     - bootsw_stress has a floor of 1.356 V at ss_cold_high set by p1b's overshoot out of clkbuf's
       output inverter.
     - medium
     - Belongs to clkbuf's drawn output stage, not yet drawn.
     - signoff/pending (crossings:spec:bootsw_stress).
