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
     - loop prints node 4, the DFC devices' Vds margins, gm4 and ro4 at every code; row
       gm4_monotonic fails when gm4 does not rise with the code.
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
     - Not yet covered: the model and its planted fault are not built.
   * - R6
     - Frozen in hold, the switched-capacitor control nodes see only capacitors, so the
       operating point is undefined, or with 1 Gohm to a fixed level the loop is open at DC.
     - medium
     - Each floating node of a small-signal deck gets a resistor from the level its refresh
       converges to: the sensed common mode plus vb - vref on the control nodes and 0.9 vdd above
       the input on the bootstrapped gates, through 3.3 Mohm because gate leakage moved cm1 by
       213 mV through 1 Gohm (ol bench at tt, schematic); the summing nodes get 1 Gohm to vcmi
       (benches/common/sha_state.spice).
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
     - trim prints the error of every code. The flag for a corner whose pick lies at code 0
       or 7 belongs to the tester procedure and is not yet covered.
   * - R9
     - The slew rate was a differential figure used per side.
     - medium
     - The budget uses Itail1/(2 Cm1) per side.
     - hold prints slewing_ns (tests/test_held.py checks the measure on a known ramp). The
       model's unit test is not yet covered.
   * - R10
     - The trim bench could take tens of minutes a corner.
     - medium
     - One maximum step of 50 ps, chosen by timing the bench.
     - trim prints its run time (seconds); the time at ss_cold is given in the README.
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
     - Not yet covered: the tester procedure is not built.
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
