Crossings of the ranges
=======================

The sample-and-hold is signed off at the five corners of signoff/sha.toml, where process, supply,
temperature and the passives move together (slow transistors at 1.08 V with worst-case passives,
fast ones at 1.32 V with best-case passives). Nothing in the specification ties them together, so
each block's shortest bench is also run at the crossings of those ranges, where a block sees a
combination that the sign-off corners never give it: slow transistors at the high supply and cold,
fast ones at the low supply and hot, and the passives on the other side of the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors and HBT
   * - tt (for reference)
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

The benches are in benches/blocks and their configuration is benches/blocks/crossings.toml, which
lies outside signoff/ so that CI never runs it. It also lists the five sign-off corners for
comparison. Each bench instantiates our cells by name, feeds them from vdd, drives clocks and
inputs through 50 ohm with 150 ps edges, and loads each output with the stage that follows it.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - bias
     - bias block into a real OTA (inputs at vcmi, equalisers on), operating point, start-up from a
       100 ns supply ramp, trim decoding at codes 0, 3 and 7
   * - bootsw
     - four switches driven by clkbuf at 20 MS/s: on-resistance at three input levels with the clock
       running, turn-on and turn-off at mid-scale, a switch at the top of the range into 1 pF whose
       input steps down in the off phase (feedthrough, injection, leakage, and the largest voltage
       across two terminals of each of its devices)
   * - clkbuf
     - clock buffer loaded by the flip-around network, both CMFBs, the OTA's equaliser gates and the
       top level's wire loads
   * - cmfb1, cmfb23
     - the whole sample-and-hold at 20 MS/s with the 1 V step, and a common-mode kick (0.5 V through
       0.1 pF into each stage-1 output, or 0.2 pF into each output) 1 ns into the fourth hold
   * - fa
     - flip-around network with its clock buffer and the bias block's vcmi, around a stand-in
       amplifier (gain 1e4, 1.3 GHz), which is the one ideal element left in these benches
   * - ota
     - open loop into 2.35 pF per side with real bias blocks and stand-in common-mode loops (an AC
       analysis cannot run the switched-capacitor CMFBs), gm4 at codes 0, 3 and 7, and a closed-loop
       1 V step into 2 pF
   * - startup
     - the sample-and-hold's own start-up bench (benches/startup.spice with its post script, as in
       signoff/sha.toml): the supply and iref ramp from zero over 200 ns, then the 1 V step at
       5 MS/s, run at ss_cold_high and ff_hot_low

The blocks are simulated from their schematics, except bootsw, which is the extracted switch
(build/extracted/bootsw_merged.spice from `make extract`) in every bench that holds one. The block
benches do not use the drawn OTA. The bias, cmfb1, cmfb23, fa, ota and startup tables come from runs
on the work tree of b704e30 with the bench changes of commit ad709ce, one bench at one corner a
run, as `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER`. That circuit runs stage 1
at 1.25 times its earlier current (a 312.5 uA tail from a 125 uA reference, Cm1 still 2 pF), has
the node-4 track equaliser XEQ4N, cmfb23's sense capacitors at 12 by 12 um, the bias replicas XR3
and XR4 resized with the stage-1 load and pair, and fa's hold-edge kick cancel. The bias bench now
judges the stage-1 tail reference against its 125 uA. Two later changes were not rerun at the crossings:
Cm2 went from 0.6 to 0.69 pF (commit 2f88162, which also moved XEQ4N in the OTA layout), and
cmfb23's share capacitors from 50 to about 80 fF (commit a36864a); the signed-off corners of
signoff/sha.toml carry both. The clkbuf table comes from runs on commit
5f15e7e and was not rerun, although XEQ4N's gate and the kick cancel's first inverter now add a
little load to p1. The bootsw table comes from the extracted bootsw, drawn with XMN, XRN and XRP's
source and drain exchanged, in one run of `signoff sim benches/blocks/crossings.toml bootsw
--corner tt,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_cold,ff_hot` on commit e554ed2, with
clkbuf from its schematic. The figures were copied from each run's log. The rows are those of
crossings.toml, whose limits come from what the sample-and-hold needs (each row's about gives the
reason). The two startup rows carry the limits of the sample-and-hold's rows startup and
startup_common_mode.

Results
-------

Each table gives a block's figures at tt and the four crossings, with the row of crossings.toml where
one applies.

bias
~~~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - Stage-1 tail current against 125 uA (%)
     - -10 to 10
     - -0.891
     - -2.37
     - 1.42
     - -2.91
     - 0.615
   * - Stage-2 tail current against 30 uA (%)
     - -10 to 10
     - -2.36
     - -3.97
     - 0.021
     - -2.69
     - -2.51
   * - vcmo against vdd/2 (%)
     - -2 to 2
     - -9.5e-05
     - -1.0e-04
     - -8.5e-05
     - -8.5e-05
     - -1.0e-04
   * - Stage-1 tail after start-up against the operating point (%)
     - -2 to 2
     - 3.2e-04
     - 1.6e-04
     - 2.4e-04
     - -2.5e-04
     - 8.0e-05
   * - vcmi (V)
     - 
     - 0.611
     - 0.688
     - 0.539
     - 0.636
     - 0.589
   * - vref1 (V)
     - 
     - 0.556
     - 0.625
     - 0.503
     - 0.403
     - 0.719
   * - OTA supply current, code 3, track (mA)
     - 
     - 4.72
     - 4.60
     - 4.88
     - 4.47
     - 4.87

bootsw
~~~~~~

Run on commit e554ed2, bootsw extracted and clkbuf from its schematic. The same bench on the work
tree of b704e30 gave the same figures to the digits shown at tt, the four crossings, ff_cold and
ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - On-resistance at 0.3 V (ohm)
     - 
     - 17.6
     - 14.1
     - 22.3
     - 27.1
     - 13.1
   * - On-resistance at vdd/2 (ohm)
     - 
     - 20.3
     - 16.5
     - 25.1
     - 31.5
     - 14.8
   * - On-resistance at vdd/2 + 0.3 V (ohm)
     - 
     - 23.5
     - 19.0
     - 29.3
     - 38.8
     - 16.5
   * - Worst on-resistance (ohm)
     - at most 50
     - 23.5
     - 19.0
     - 29.3
     - 38.8
     - 16.5
   * - Turn-on, mid-scale (ps)
     - at most 500
     - 183
     - 168
     - 192
     - 310
     - 114
   * - Turn-off, mid-scale (ps)
     - at most 400
     - 195
     - 195
     - 183
     - 296
     - 137
   * - Largest gate-source, gate-drain or drain-source voltage (V)
     - at most 1.32
     - 1.230
     - 1.358
     - 1.108
     - 1.119
     - 1.352
   * - The same, keeper cascode XMK (V)
     - 
     - 1.221
     - 1.337
     - 1.108
     - 1.106
     - 1.339
   * - Held step on 1 pF at turn-off, top of the range (mV)
     - 
     - -62.1
     - -71.6
     - -52.0
     - -42.5
     - -82.4
   * - Leakage of the held 1 pF in the off phase (nA)
     - 
     - 0.355
     - 0.305
     - 0.455
     - 1.14
     - 0.095

clkbuf
~~~~~~

Runs on commit 5f15e7e, every block from its schematic, not rerun on b704e30.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - Delay ph1 to p1, rising (ps)
     - 
     - 296
     - 287
     - 299
     - 446
     - 213
   * - Delay ph2 to p2, rising (ps)
     - 
     - 270
     - 263
     - 274
     - 408
     - 195
   * - Skew p1b against p1 at the rising edge (ps)
     - 
     - -4.25
     - 4.49
     - -6.97
     - -10.3
     - -1.37
   * - Non-overlap, p1 off to p2 on (ns)
     - at least 0.6
     - 0.942
     - 0.943
     - 0.950
     - 0.921
     - 0.963
   * - Non-overlap, p2 off to p1 on (ns)
     - at least 0.6
     - 1.01
     - 1.00
     - 1.02
     - 1.02
     - 1.01
   * - Advance of p1a and p1ab on p1 and p1b (ns)
     - at least 0.3
     - 0.549
     - 0.552
     - 0.543
     - 0.576
     - 0.534
   * - Supply current at 20 MS/s (uA)
     - 
     - 182
     - 238
     - 155
     - 88.4
     - 397

cmfb1
~~~~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic but bootsw,
which is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - o1 common mode less vref1, end of hold (mV)
     - -20 to 20
     - -6.69
     - -2.89
     - -13.0
     - -4.81
     - -7.31
   * - Common-mode kick (mV)
     - 
     - 22.7
     - 22.2
     - 23.9
     - 23.7
     - 21.4
   * - Left at the end of the kicked hold (% of the kick)
     - at most 5
     - 14.1
     - 13.5
     - 12.2
     - 10.5
     - 14.5
   * - Left at the end of the third and fourth holds (mV)
     - 
     - 0.246
     - 0.097
     - 0.489
     - 0.442
     - 0.162
   * - Common-mode swing over a period (mV pp)
     - 
     - 64.2
     - 80.9
     - 55.2
     - 50.1
     - 72.5

cmfb23
~~~~~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic but bootsw,
which is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - Output common mode less vcmo, end of hold (mV)
     - -30 to 30
     - 13.9
     - 23.4
     - 2.16
     - 2.96
     - 19.4
   * - Common-mode kick (mV)
     - 
     - 33.1
     - 29.5
     - 37.4
     - 30.8
     - 32.6
   * - Left at the end of the kicked hold (% of the kick)
     - at most 5
     - 0.130
     - 0.054
     - 0.642
     - 0.387
     - 0.300
   * - Left at the end of the third and fourth holds (mV)
     - 
     - 0.720
     - 0.776
     - 0.729
     - 0.567
     - 0.794
   * - Common-mode swing over a period (mV pp)
     - 
     - 49.8
     - 85.4
     - 46.3
     - 49.5
     - 69.4

fa
~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic but bootsw,
which is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - Worst held error of five samples (%)
     - at most 0.03
     - 9.5e-03
     - 0.0104
     - 7.7e-03
     - 8.1e-03
     - 9.9e-03
   * - Summing-node excursion in hold (mV)
     - 
     - 402
     - 463
     - 334
     - 396
     - 332
   * - Summing-node reset on-resistance (ohm)
     - at most 1000
     - 230
     - 272
     - 180
     - 278
     - 153
   * - Output equaliser on-resistance (ohm)
     - 
     - 9.98
     - 8.15
     - 12.4
     - 15.4
     - 7.33
   * - vcmi in track (V)
     - 
     - 0.591
     - 0.663
     - 0.532
     - 0.615
     - 0.607

ota
~~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - DC gain (dB)
     - at least 72
     - 82.1
     - 86.0
     - 75.4
     - 75.9
     - 86.6
   * - Unity-gain frequency (MHz)
     - 
     - 108
     - 113
     - 105
     - 96.7
     - 120
   * - Phase margin, open loop (deg)
     - 
     - 64.7
     - 65.3
     - 64.4
     - 65.2
     - 64.6
   * - Phase margin at 0.87 of the open-loop gain (deg)
     - at least 55
     - 67.8
     - 68.4
     - 67.6
     - 68.3
     - 67.7
   * - 0.1% settling of a 1 V closed-loop step (ns)
     - at most 12.5
     - 10.4
     - 10.8
     - 12.52
     - 14.4
     - 10.0
   * - gm4 at code 3 (mS)
     - 
     - 12.3
     - 14.1
     - 11.0
     - 10.4
     - 14.8
   * - Supply current at code 3 (mA)
     - 
     - 4.54
     - 4.47
     - 4.65
     - 4.38
     - 4.64
   * - Output common mode (V)
     - 
     - 0.601
     - 0.661
     - 0.541
     - 0.541
     - 0.661
   * - Stage-1 output common mode (V)
     - 
     - 0.556
     - 0.624
     - 0.502
     - 0.403
     - 0.719

startup
~~~~~~~

Runs on the work tree of b704e30 with commit ad709ce, every block from its schematic but bootsw,
which is extracted. At ss_cold_high the common mode is still rising at the end of the sixth hold
(130 mV under vcmo at the end of the first hold, 14 mV under it at the end of the fifth), so its
small figure marks a crossing of vcmo and not a settled loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_cold_high
     - ff_hot_low
   * - Error of the sixth held sample at 5 MS/s (%)
     - at most 0.1
     - 5.3e-03
     - 0.0169
   * - Output common mode against vcmo, end of the sixth hold (mV)
     - at most 30
     - 0.25
     - 22.7
   * - Output common mode against vcmo, end of the first hold (mV)
     - 
     - -130
     - -184
   * - Highest output common mode after the ramp, against vcmo (mV)
     - 
     - 590
     - -21

Misses
------

Three rows are missed at the crossings.

- ota_settling: the OTA's 0.1% settling time of a 1 V closed-loop step is 14.4 ns at ss_hot_bcs
  and 12.52 ns at ff_hot_low, against the 12.5 ns of the first loop budget. At tt and the other two
  crossings it is 10.0 to 10.8 ns. Stage 1 at 1.25 times its current (gm1 up by about as much, Cm1
  still 2 pF) took 3.3 to 5.2 ns off tt and those three crossings. Over tt and the crossings the
  unity-gain frequency went from 78.5 to 98.8 MHz to 96.7 to 120 MHz, and the loop phase margin
  fell by about 4 degrees to 67.6 to 68.4 degrees. At ss_cold_high the step no longer starts with
  both outputs at 1.27 V (37.2 ns on the work tree of 6161fde). That state belonged to the bench's
  stand-in for cmfb23, as the section after this one shows. The sample-and-hold's rows are not
  covered by these runs. The row stays listed in signoff/pending.

- bootsw_stress: the largest voltage across two terminals of a bootsw device is 1.358 V at
  ss_cold_high against 1.32 V, and 1.352, 1.352 and 1.350 V at ff_cold_wcs, ff_cold and ff_hot
  (extracted bootsw, run on e554ed2 and again on the work tree of b704e30). It is edge coupling of
  up to 44 mV beyond the rails for tens of picoseconds. Before the drain stubs of XMN, XRN and XRP
  were shielded from the ph stub it was 1.379 V at ss_cold_high, with the release node 59 mV under
  vss as ph fell (XRP, drain to source). At ss_cold_high the release node now dips 36 mV (XRP,
  1.356 V), the bottom plate dips 44 mV as the gate takes its charge at turn-on (XMN and XKQ,
  1.358 V), the gate stands 1.357 V over the plate at turn-off (XMI and XMF), and p1b overshoots
  to 1.357 V before p1 moves, kicked through clkbuf's output inverter by its input (XKN, 1.356 V).
  That last one sets a floor that the switch cannot move. doc/failures.rst has the analysis and
  the attempts. The last section has the figures before and after the keeper was changed, on the
  schematic.

- cmfb1_settling: 10.5 to 14.5% of a common-mode kick into the stage-1 outputs is left at the end
  of the kicked hold (worst at ff_cold_wcs), against 5%. It held (0.35 to 3.5%) with the earlier
  OTA and went to 14.5 to 24.0% when Cm1 went from 1 to 2 pF (commit 5f15e7e), because Cm1 ties o1
  to the outputs and doubles the capacitance that the stage-1 common-mode loop moves. Several
  changes since then act on it, among them the stage-1 loads grown with the current (five fingers
  in place of four) and cmfb23's larger sense capacitors. Their shares were not separated. The
  kick is 21 to 24 mV and the figure left by the third and fourth holds is 0.10 to 0.49 mV. On
  5f15e7e, larger sense and share capacitors in cmfb1 (cmfb1 bench at tt, scratch edits) left 9.8%
  at three times their area and 6.5% at five times, where each sense capacitor adds about 0.5 pF
  to o1, so they were not kept. The row stays listed in signoff/pending.

Every other row holds at every crossing, and the start-up rows hold at both crossings where they
were run. The slowest combination for the switches is ss_hot_bcs, where the worst on-resistance is
38.8 ohm (limit 50), turn-on 310 ps and turn-off 296 ps. The OTA keeps at least 75.4 dB of gain and
67.6 degrees of loop phase margin (both at ff_hot_low), and the output common mode stays within
23.4 mV of vcmo (ss_cold_high).

Power-up and the state with both outputs high
---------------------------------------------

On the work tree of 6161fde the ota bench at ss_cold_high started its closed-loop step from an
operating point with both outputs at 1.27 V and stage 2 cut off. We traced it with the ota and bias
schematics of 6161fde in the present bench (scratch decks, ss_cold_high, operating point only). The
state came back with the outputs at 1.271 V, and the bench's stand-in for cmfb23 drove cm23 to
-11.6 V. That source is twenty times the output common-mode error with no bound, so with the
outputs 0.61 V over vcmo it held the gates of the stage-2 loads XM8 and XM9 nearly 12 V under vss,
and stage 2 carried no current. With the same source clamped between the rails, as the bias bench
already has it, the old circuit's operating point was the normal one (outputs at 0.661 V), also
from a .nodeset at the high state. The state therefore needs cm23 far below vss, which cmfb23
cannot give. The present circuit finds the normal state in the unclamped bench, even from that
.nodeset, but the stand-in is still unbounded and could find such a state again after another
netlist change.

The start-up bench powers the whole sample-and-hold, with its switched-capacitor common-mode loops,
from discharged capacitors. At ff_hot_low the output common mode stays under vcmo from the end of
the ramp on. At ss_cold_high the first hold edge lifts both outputs to 1.08 V, 0.59 V over vcmo, for
about 10 ns. At that point vcmi is still charging (0.53 V against 0.69 V settled) and the summing
nodes sit near it. The replica under the stage-1 tail reference, gated by the summing nodes, then
leaves the reference XMT1D little drain voltage, so itail1 stands at 1.27 V and tail1 at a few mV.
When the flip lifts the summing nodes, stage 1 runs far above its current, o1 falls and the
stage-3 pull-ups XM12 and XM13 lift both outputs, which lift the summing nodes further (to 1.05 V).
Stage 2 stays on throughout (cm23 between 0.30 and 0.64 V, o2 rising to 0.86 V), XM10 and XM11
pull the outputs back within 13 ns of the hold edge, and the common mode then approaches vcmo from
below for the rest of the run. The power-up does not reach the state at either crossing. Since the
state needs cm23 far below vss, we do not expect it at other corners either, although only these
two were run.

Bootstrap switch stress at 1.32 V
---------------------------------

In the earlier switch the keeper cascode XMK pulled the gate to vss through XKN. At turn-off its
drain was still at the input plus the boost voltage while XKN had already taken its source to
vss, so it held up to 1.63 V from drain to source. Now keep is pulled to the bottom plate (XKN and
the PMOS XKQ) and never to vss directly, and the release inverter, driven by ph with a strong
pull-up and a weak pull-down, grounds the bottom plate as soon as ph falls. The gate follows the
plate down through XMT (4 um, so that it keeps up) to the boost voltage, which is under vdd, and
XMK then only holds the boost voltage. At turn-on the slow fall of release holds the plate at vss
until the gate has its charge. The main switch went from 40 to 48 um, because the switch missed
bootsw_ron at ss_hot_bcs (53.4 ohm before the change, 54.0 ohm after the keeper change alone).

.. list-table::
   :header-rows: 1

   * - Corner
     - XMK before (V)
     - Largest device voltage before (V)
     - Time XMK held more than vdd, three turn-offs (ps)
     - XMK after (V)
     - Largest device voltage after (V)
   * - ff_cold (1.32 V, -40 C)
     - 1.525
     - 1.525
     - 60
     - 1.343
     - 1.369 (XRP)
   * - ff_hot (1.32 V, 85 C)
     - 1.457
     - 1.457
     - 60
     - 1.349
     - 1.364 (XRP)
   * - ss_cold_high (1.32 V, -40 C)
     - 1.632
     - 1.632
     - 109
     - 1.341
     - 1.375 (XRP)
   * - ff_cold_wcs (1.32 V, -40 C)
     - 1.566
     - 1.566
     - 72
     - 1.343
     - 1.369 (XRP)

After the change XMK never holds more than the supply from drain to source (cascode_over_ps is 0
at every corner). The figures are gate-source, gate-drain and drain-source voltages. Against the
bulk, the NMOS devices on the boosted gate (XMS, XMI, XMF and the drain of XMK) still see up to
1.98 V at ff_cold, as in any bootstrapped NMOS switch with its bulk at vss: the gate is at the
input plus the boost voltage while the channel is formed. The bootsw bench prints these as
bulk_* beside the stress_* figures.

The change costs turn-off time, because the plate must now be grounded before the gate falls:
at tt the mid-scale switch turned off in 91 ps and on in 229 ps before, and in 171 and 175 ps
after. The held step on 1 pF at turn-off grows from 40 to 68 mV at tt. Both input switches inject
it alike, and after the summing-node reset opens it no longer reaches the sampled charge.

The sample-and-hold's settling, from `signoff sim signoff/sha.toml hold --corner CORNER` on the
schematic, before (commit fddb4ae) and after (commit 7f5ddc6):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - error_pct (20 MS/s, code 3)
     - 0.0053%
     - 0.0055%
     - 0.0274%
     - 0.0270%
   * - settled_error_pct (5 MS/s)
     - 0.0088%
     - 0.0087%
     - 0.0166%
     - 0.0173%
   * - settling_ns
     - 12.93
     - 13.09
     - 14.51
     - 14.68
