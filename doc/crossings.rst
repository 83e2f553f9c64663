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

Every figure below but those of bootsw comes from the schematic; the block benches do not use the
drawn OTA. The bias, ota, clkbuf, cmfb1, cmfb23 and fa tables come from runs on commit 5f15e7e, with the output
equaliser as two bootsw back to back, the o2 equaliser at 24 um and the quieter OTA (Cm1 2 pF, DFC
units of two fingers, 16 fixed plus 2, 4 and 8 switched, a shorter input pair), with `signoff sim
benches/blocks/crossings.toml BENCH --corner tt,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs`.
The bias figures are the same as in the runs on commit 35a4228: the bench holds the OTA in its
hold state, where neither equaliser acts. The ota table comes from a run on the work tree of
6161fde, where the DFC units of one enable group in one row share their inner nodes; every figure
but one is the same as on 5f15e7e to the digits shown. The bootsw table comes from the extracted
bootsw, drawn with XMN, XRN and XRP's source and drain exchanged, in one run of `signoff sim
benches/blocks/crossings.toml bootsw --corner tt,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_cold,ff_hot`
on commit e554ed2, with clkbuf from its schematic. The figures were copied from each run's log. The rows are those of crossings.toml, whose limits
come from what the sample-and-hold needs (each row's about gives the reason).

Results
-------

Each table gives a block's figures at tt and the four crossings, with the row of crossings.toml where
one applies.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - Stage-1 tail current against 100 uA (%)
     - -10 to 10
     - -0.848
     - -2.32
     - 1.46
     - -2.86
     - 0.651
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
     - -5.0e-05
     - -4.1e-05
     - 0
     - -3.1e-05
     - 9.9e-05
   * - vcmi (V)
     - 
     - 0.592
     - 0.663
     - 0.526
     - 0.616
     - 0.570
   * - vref1 (V)
     - 
     - 0.556
     - 0.625
     - 0.503
     - 0.403
     - 0.719
   * - OTA supply current, code 3, track (mA)
     - 
     - 4.66
     - 4.54
     - 4.82
     - 4.42
     - 4.81

bootsw
~~~~~~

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
     - -7.01
     - -3.18
     - -13.3
     - -5.29
     - -8.07
   * - Common-mode kick (mV)
     - 
     - 17.1
     - 18.3
     - 19.8
     - 26.0
     - 18.7
   * - Left at the end of the kicked hold (% of the kick)
     - at most 5
     - 24.0
     - 20.9
     - 20.8
     - 14.5
     - 20.9
   * - Left at the end of the third and fourth holds (mV)
     - 
     - 0.168
     - 0.125
     - 0.360
     - 0.423
     - 0.139
   * - Common-mode swing over a period (mV pp)
     - 
     - 64.4
     - 78.7
     - 54.2
     - 49.3
     - 73.9

cmfb23
~~~~~~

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
     - 14.6
     - 24.4
     - 2.22
     - 4.34
     - 19.7
   * - Common-mode kick (mV)
     - 
     - 14.9
     - 13.1
     - 18.8
     - 14.8
     - 22.9
   * - Left at the end of the kicked hold (% of the kick)
     - at most 5
     - 1.36
     - 1.51
     - 0.411
     - 1.45
     - 0.316
   * - Left at the end of the third and fourth holds (mV)
     - 
     - 0.436
     - 0.552
     - 0.469
     - 0.361
     - 0.593
   * - Common-mode swing over a period (mV pp)
     - 
     - 51.8
     - 85.7
     - 42.0
     - 39.8
     - 69.6

fa
~~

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
     - 9.7e-03
     - 0.0106
     - 7.9e-03
     - 8.4e-03
     - 0.0101
   * - Summing-node excursion in hold (mV)
     - 
     - 419
     - 487
     - 392
     - 405
     - 432
   * - Summing-node reset on-resistance (ohm)
     - at most 1000
     - 258
     - 334
     - 201
     - 317
     - 185
   * - Output equaliser on-resistance (ohm)
     - 
     - 11.5
     - 9.39
     - 14.3
     - 18.5
     - 8.24
   * - vcmi in track (V)
     - 
     - 0.574
     - 0.639
     - 0.512
     - 0.595
     - 0.576

ota
~~~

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
     - 82.9
     - 86.7
     - 76.3
     - 76.9
     - 87.3
   * - Unity-gain frequency (MHz)
     - 
     - 87.6
     - 93.4
     - 85.2
     - 78.5
     - 98.8
   * - Phase margin, open loop (deg)
     - 
     - 69.0
     - 69.2
     - 68.8
     - 69.4
     - 68.7
   * - Phase margin at 0.87 of the open-loop gain (deg)
     - at least 55
     - 71.7
     - 71.9
     - 71.5
     - 72.1
     - 71.4
   * - 0.1% settling of a 1 V closed-loop step (ns)
     - at most 12.5
     - 15.6
     - 37.2
     - 15.9
     - 17.7
     - 14.4
   * - gm4 at code 3 (mS)
     - 
     - 12.3
     - 14.1
     - 11.0
     - 10.4
     - 14.8
   * - Supply current at code 3 (mA)
     - 
     - 4.48
     - 4.41
     - 4.58
     - 4.32
     - 4.58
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

Misses
------

Three rows are missed at the crossings.

- ota_settling: the OTA's 0.1% settling time of a 1 V closed-loop step is 14.4 to 17.7 ns at tt
  and three crossings, against the 12.5 ns of the first loop budget. The quieter OTA is slowed on
  purpose, because the stage-1 noise falls with Cm1, and the sample-and-hold's 20 MS/s error still
  holds with margin (hold and trim benches). At ss_cold_high the figure went from 15.3 to 37.2 ns
  when the DFC units shared their inner nodes: the bench's closed-loop instance now starts from an
  operating point with both outputs at 1.27 V and stage 2 cut off (its stand-in common-mode loop
  holds them there at DC), and the step settles only as it leaves that state. A .nodeset and an
  .ic of the outputs at their hold level did not move it (scratch decks of that run). The
  switched units' inner nodes float while the units are off, and the state found changed when
  they were joined; the mechanism was not traced further. The sample-and-hold's rows, whose
  common-mode loops are the real switched-capacitor ones, held at ss_cold (CI run of 6161fde).
  The row stays listed in signoff/pending.

- bootsw_stress: the largest voltage across two terminals of a bootsw device is 1.358 V at
  ss_cold_high against 1.32 V, and 1.352, 1.352 and 1.350 V at ff_cold_wcs, ff_cold and ff_hot
  (extracted bootsw, run on e554ed2). It is edge coupling of up to 44 mV beyond the rails for tens
  of picoseconds. Before the drain stubs of XMN, XRN and XRP were shielded from the ph stub it was
  1.379 V at ss_cold_high, with the release node 59 mV under vss as ph fell (XRP, drain to source).
  At ss_cold_high the release node now dips 36 mV (XRP, 1.356 V), the bottom plate dips 44 mV as
  the gate takes its charge at turn-on (XMN and XKQ, 1.358 V), the gate stands 1.357 V over the
  plate at turn-off (XMI and XMF), and p1b overshoots to 1.357 V before p1 moves, kicked through
  clkbuf's output inverter by its input (XKN, 1.356 V). That last one sets a floor that the switch
  cannot move. doc/failures.rst has the analysis and the attempts. The next section has the
  figures before and after the keeper was changed, on the schematic.

- cmfb1_settling: 14.5 to 24.0% of a common-mode kick into the stage-1 outputs is left at the end
  of the kicked hold (worst at tt), against 5%. It held (0.35 to 3.5%) with the earlier OTA, and
  the tables of cmfb1 were not rerun when Cm1 went from 1 to 2 pF: Cm1 ties o1 to the outputs, so
  it doubles the capacitance that the stage-1 common-mode loop moves. The kick is 16 to 26 mV and
  the figure left by the third and fourth holds is 0.13 to 0.42 mV. Larger sense and share
  capacitors in cmfb1 (cmfb1 bench at tt, scratch edits) left 9.8% at three times their area and
  6.5% at five times, where each sense capacitor adds about 0.5 pF to o1, so they were not kept.
  The sample-and-hold's own common-mode rows hold (cm_pm_stage1 at every corner, the start-up
  rows). The row stays listed in signoff/pending.

Every other row holds at every crossing. The slowest combination for the switches is ss_hot_bcs,
where the worst on-resistance is 38.8 ohm (limit 50), turn-on 310 ps and turn-off 296 ps. The OTA
keeps at least 76.3 dB of gain (ff_hot_low) and 71.4 degrees of loop phase margin (ff_cold_wcs),
and the output common mode stays within 24.4 mV of vcmo (ss_cold_high).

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
