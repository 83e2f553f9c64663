# Front sample-and-hold for a 10-bit, 20 MS/s pipelined ADC

This is the front sample-and-hold (SHA) macro of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2,
built from sg13_lv transistors and the kit's MIM capacitors and poly resistors. Each 1 pF sampling
capacitor tracks the input in phase 1 and is flipped around a three-stage OTA in phase 2, so the
held output equals the sampled input with a gain of one and no capacitor ratio. The OTA is
compensated by damping-factor control (DFCFC): a small inverting gm4 stage with Cm2 sets the
damping of the non-dominant poles. Because gm4 drifts with process, it is built of switched unit
cells with a 3-bit trim, gm4 = (16 + 2 code) units, default code 3, and a tester procedure picks
the code.

The main figure is the error at the end of hold for a 1 V differential step (from -0.5 V to
+0.5 V, each held level's error divided by 0.5 V), at most 0.1% at every corner after trim.

The OTA core, the bootstrapped switch and the sampling capacitors with their resets are drawn by
scripts (layout/), and their extractions are simulated in every row of signoff/sha.toml; the
clock buffer, the bias and the common-mode loops are simulated from their schematics, and the
routes between blocks carry estimated wire loads.
A Python model of the settling and the sampling switch (model/) takes its parameters from block
simulations at each corner and gives the SFDR near Nyquist. The datasheet is doc/datasheet.rst;
signoff/pending lists every row that is not met.

## Block diagram

```
          ph1 ph1a ph2 (non-overlapping, from the ADC)    iref 10 uA    trim[2:0]
               |                                            |            |
            clkbuf --- p1 p1a p2 and complements            +--- bias ---+
               |                                                 | tails, vcmi, vref1, vcmo, vb1, vb23, DFC enables
 inp -50R-> bootsw(p1) --+-- Cs 1p --+-- sump (PMOS reset to vcmi on p1a)
                         |           |    \
         bootsw(p2) flip to outp     |     ota (DFCFC, o1 and o2 equalised in track) --+-- outp --> 2 pF
                         |           |    /                                           +-- outn --> 2 pF
 inn -50R-> bootsw(p1) --+-- Cs 1p --+-- sumn       two bootsw(p1), one from each output, equalise them
         bootsw(p2) flip to outn          cmfb1 (stage-1 outputs)   cmfb23 (outputs, stage-2 loads)
```

| Block | File | What it is |
|---|---|---|
| ota | circuits/ota.spice | NMOS input pair at 156 uA a side with a replica-referenced tail, PMOS second stage, tail-less push-pull third stage with PMOS pull-ups fed forward from stage 1, Cm1 2 pF, DFC of 16 fixed and 2, 4, 8 switched units, each two fingers of the stage-3 half circuit, with Cm2 0.69 pF; track-phase equalisers on o1, o2 and node 4 |
| cmfb1 | circuits/cmfb1.spice | switched-capacitor CMFB of stage 1, two refresh sets that swap every phase |
| cmfb23 | circuits/cmfb23.spice | switched-capacitor CMFB of the outputs acting on the stage-2 loads through one inversion |
| bias | circuits/bias.spice | mirrors from iref, replica references, vcmo divider, trim buffers |
| bootsw | circuits/bootsw.spice | bootstrapped NMOS switch, 48/0.13 um, 0.5 pF bootstrap capacitor, keeper pulled to the bottom plate |
| clkbuf | circuits/clkbuf.spice | matched inverter chains for the three phases and their complements |
| fa | circuits/fa.spice | flip-around network: six bootsw (input and flip switches per side, and the output equaliser as two back to back), fa_caps, and the hold-edge kick cancel (a delayed copy of p1 into 28 fF on each plate) |
| fa_caps | circuits/fa_caps.spice | the two 1 pF sampling cap_cmim and the two PMOS summing-node resets, a leaf of its own so that it can be drawn (layout/fa_caps.py) |
| sha | circuits/sha.spice | top level, with estimated wire loads between the blocks |
| layouts | layout/ota.py, layout/bootsw.py, layout/fa_caps.py, layout/draw.py | gdstk scripts of the three drawn leaves (see Layout); layout/draw.py holds their drawing primitives and measured rules |

Every size comes from the gm/ID tables that `sizing/gmid.py` builds from ngspice sweeps of the kit's
devices; the comment beside each device gives its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| inp, inn | input | 1.2 Vpp differential full scale, common mode vdd/2, from 50 ohm per side |
| outp, outn | output | held differential output into 2 pF per side, common mode vdd/2 |
| ph1 | input | track phase, active high |
| ph1a | input | advanced copy of ph1, falls 0.5 ns before ph1 (bottom-plate sampling) |
| ph2 | input | hold phase, active high, at least 1 ns of non-overlap with ph1 on both edges |
| iref | input | 10 uA into the pin |
| trim0, trim1, trim2 | input | static gm4 trim code, CMOS levels |

## Trim

The damping factor of the DFC loop drifts with process and temperature, and too little of it
leaves the step ringing at the end of a short hold. The trim pins switch DFC unit cells in steps of
two per side (16 to 30 units), so gm4 spans 0.73 to 1.36 times its code-3 value. The code is picked
on a tester by trim/procedure.py:

1. Drive alternate full-scale levels (+0.6 V and -0.6 V differential) and hold each once at
   5 MS/s. These held values are the settled reference of each level, whatever the code, because
   Cm2 blocks gm4 at DC.
2. At every code from 0 to 7, hold both levels at 20, 26 and 32 MS/s.
3. For each code take the worst absolute difference between a fast held value and the reference
   of its level, over the three rates and both levels, and pick the code where it is least.

Judging the size of the difference at three rates keeps a ringing residue that happens to cross
zero at one rate from winning. On a tester each level, rate and code is the mean of at least 1000
held samples, and a code counts as tied with the best when the two worst differences lie within
twice the standard error of their difference; a tie goes to the default code 3. In simulation the
held values are noiseless and the tie band is twice the numerical resolution of the trim bench.
benches/trim.py runs the procedure on the transistors at each corner and prints every code's worst
difference, the pick, and its distance to the code of least 20 MS/s error in an exhaustive sweep.

## Layout

Three leaf blocks are drawn with gdstk scripts that share their primitives and measured rules
(layout/draw.py): the OTA core (layout/ota.py), the bootstrapped switch (layout/bootsw.py) and
the sampling capacitors with their summing-node resets (layout/fa_caps.py). Each script reads
every device's w, l and ng from its netlist in circuits/, so a change of size reaches the layout
without an edit, and each measures two of the kit's rules on its own shapes and fails on a
violation: every point of an N+ area outside an n-well within 20 um of a substrate tie (LU.b), and
the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. `make layout` writes the GDS files
in build/gds, and `make extract` extracts each through signoff and merges the fingers that Magic
writes one by one back into multi-finger devices (layout/merge_fingers.py). Every row of
signoff/sha.toml simulates the three extractions. The routes between the blocks are not drawn, so
fa and sha keep estimated wire loads for them, taken from the drawn blocks' sizes (circuits/fa.spice
gives the floorplan behind them).

Each drawn block has a configuration of its own with DRC, LVS, its extraction and one row on the
block alone:

| Block | Script | Configuration | Own row |
|---|---|---|---|
| ota | layout/ota.py | signoff/ota.toml | open-loop DC gain of the extracted core, and an area goal of 16 000 um2 |
| bootsw | layout/bootsw.py | signoff/bootsw.toml | on-resistance at vdd/2 + 0.3 V with its clock running, at most 50 ohm at ss_hot (benches/bootsw_ron.spice) |
| fa_caps | layout/fa_caps.py | signoff/fa_caps.toml | each summing node's capacitance to the reset clock p1ab, at most 13.4 fF (benches/fa_caps.spice) |

The OTA is one half drawn and placed again mirrored about the axis, with a common-centroid input
pair with dummies, the DFC units in rows that share their tie strips and, within an enable group,
the nodes between devices and switches (so each group extracts as one device and one switch, and
the OTA as 75 devices in place of 266, which halved the time of every transient in CI), and Cm1
and Cm2 as cap_cmim over the device rows. The bootstrapped switch has its main switch at one end
with the input and output pins on its own stubs, the devices on the gate net beside it and the
bootstrap capacitor over the rows with its top plate on the boost net. fa_caps draws the p half
right of the axis and its mirror image as the n half: each 1 pF cap_cmim with its top plate on the
summing node and its bottom plate on the plate net, and its reset device just above it, whose gate
bar on p1ab lies beyond a vcmi bar from the summing-node wiring. The pictures are made by
layout/png.py.

![OTA core layout](doc/ota_layout.png)

![Bootstrapped switch](doc/bootsw_layout.png)

![Sampling capacitors and resets](doc/fa_caps_layout.png)

## Results

The datasheet, doc/datasheet.rst, gives every row at each corner with its source, the trim
procedure, power, noise, area and the main plots. The figures below come from the CI run of commit
ad7d2f3 on a clean clone (`signoff run` on signoff/sha.toml and signoff/ota.toml), which took
18 min 17 s on this 8-core machine. "drawn blocks extracted" means the OTA core, bootsw and fa_caps
simulated from their extracted layouts and the other blocks from their schematics, which signoff
labels "schematic"; "model" means the Python model with its parameters from block simulations of
the same netlists at the same corner. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C).

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Error at the end of hold, 1 V step, 20 MS/s, tester's code | at most 0.1% | 0.013% | 0.019% at ff_hot | drawn blocks extracted | met |
| The same at code 3 (function_typical) | at most 0.1% at tt | 0.015% | | drawn blocks extracted | met |
| The same at 5 MS/s, code 3 (function_corners) | at most 0.1% | 0.012% | 0.026% at ss_hot | drawn blocks extracted | met |
| Sixth held sample after power-up, 5 MS/s | at most 0.1% | 0.010% | 0.029% at ss_hot | drawn blocks extracted | met |
| Open-loop DC gain | at least 72 dB | 82.0 dB | 75.0 dB at ss_hot | drawn blocks extracted | met |
| Loop phase margin at the tester's code | at least 55 deg | 66.0 deg | 64.6 deg at ff_cold | drawn blocks extracted | met |
| Loop phase margin, least over the eight codes | at least 35 deg | 64.4 deg | 61.7 deg at ff_cold | drawn blocks extracted | met |
| Stage-1 and output common-mode loop phase margins, least over the eight codes | at least 45 deg | 68.6, 55.9 deg | 56.1 deg at ss_cold, 46.6 deg at ss_hot | drawn blocks extracted | met |
| Input offset sigma, 30 fixed-seed samples | at most 5 mV | 2.35 mV | (tt only) | drawn blocks extracted | met |
| Output noise in hold at 85 C, estimate from .noise plus sampled noise, noisiest of codes 1 to 6 | at most 250 uVrms | 227.2 uVrms | 239.7 uVrms at ff_cold and ff_hot | drawn blocks extracted | met |
| Supply power at 20 MS/s, code 7 | at most 8 mW at tt | 7.13 mW (7.02 mW before the faster stage 1) | | drawn blocks extracted | met |
| Tester's pick against the exhaustive sweep (trim_code) | at most 1 code | 2 | 0 at the other corners | drawn blocks extracted | not met |
| SFDR near Nyquist, full scale | at least 66 dB | 102.9 dB | 95.4 dB at ss_cold | model | met |
| Model 0.1% settling time against the transistors | at most 10% | 8.5% | 8.5% at tt (2.1 to 8.2% elsewhere) | model and drawn blocks extracted | met |
| Stretch: 20 MS/s error at 0.05% | at most 0.05% | 0.013% | 0.019% at ff_hot | drawn blocks extracted | met |
| Stretch: 40 MS/s error | at most 0.1% | 0.031% | 0.26% at ss_cold (0.063% at ss_hot, 0.011% at ff_cold, 0.024% at ff_hot) | drawn blocks extracted | not met at ss_cold (gates nothing) |

The 0.1% settling time of the 1 V held step is 9.2 ns at tt and 9.0 to 11.5 ns at the other
corners (10.7 ns at ss_hot), inside the 14.6 ns hold of the tester's 32 MS/s rate; it was 13.4 ns at
tt and 18.5 ns at ss_hot before this cut. The 40 MS/s error was 0.63% at ss_cold and 0.83% at
ss_hot.

Our own rows hold in the same run except trim_pick and dfc_headroom. The tester picks code 2 at tt
and ss_hot, inside the range, but 7 at ss_cold and 0 at ff_cold and ff_hot. The DFC devices run
20.5 mV (ss_cold) and 53.9 mV (ss_hot) into triode while the output holds a full-scale level at
1.08 V. The stage-1 tail reference moves by at most 21.1 mV early in the hold (row
hold_edge_tail_reference, at most 25 mV), and the held offset with no mismatch is 6.2 to 9.4 uV
(row held_offset, at most 15 uV). The datasheet lists every own row. Each drawn block passes its
own configuration in the same run: the OTA core (15 783 um2 against a goal of 16 000 um2, open-loop
gain), the bootstrapped switch (1096 um2) and fa_caps (2344 um2), each with 0 DRC errors, an LVS
match and its planted faults caught.

The planted faults of signoff/sha.toml: a swapped cmfb23 polarity fails startup_common_mode, and a
bootstrap capacitor cut to a tenth, drawn and extracted into the switch, takes the model's SFDR to
0.007 to 36.2 dB at all five corners (sfdr row).

This cut of the hold loop traced the slow tail of the held step (doc/failures.rst): below its
corner near 150 MHz the DFC stage multiplies Cm2 by its own gain, and with the stage-3 pull-ups'
feedforward that puts a zero below the loop crossover, which the closed loop pairs with a pole. The
pair is cancelled, not removed: stage 1 runs at 1.25 times its current (gm1 about 1.44 mS into the
same 2 pF of Cm1) and Cm2 is 0.69 pF, where the pair meets. Node 4 gained a track-phase equaliser,
because at ss_cold it carried 229 mV of the previous level into the hold. A delayed copy of p1
returns the input switches' turn-off charge onto the plates, so the stage-1 tail reference no
longer follows the summing nodes' kick at the hold edge (89 to 18.5 mV at tt). cmfb23's sense and
share capacitors grew to keep the output common-mode loop above 45 degrees at code 7 with the
faster stage 1, and its output common mode after power-up within 30 mV.

Once the tester sees damping, trim_code misses at tt: the exhaustive sweep's best code cancels the
most of a static error of about 66 uV with its 20 MS/s residue, which is always the least damped
code. The analysis and the attempts are in doc/failures.rst, and the open items are in
signoff/pending.

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with its venv
module, GNU make, KLayout's Python module (`$PYTHON_EXE`, for the layout picture only), and
`signoff`, the project's sign-off command, which also runs the DRC, the extraction and LVS. signoff
judges the benches against the locked rows; its last line is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

make builds its own Python environment, build/venv, from requirements.txt (numpy, pytest, gdstk,
matplotlib) before its first Python step, and runs every script and bench post-processing step in
it, so a fresh clone needs nothing else installed by hand.

The main job, the 1 V step at the typical corner with the OTA drawn and extracted first, which
prints the held error (`error_pct`):

    make hold

The tests: gm/ID tables, the OTA layout and its extraction, unit tests, `signoff run` whole on each
configuration in signoff/, then the open list:

    make test

The block benches in benches/blocks run outside CI, through their own configuration
benches/blocks/crossings.toml: `make block-bootsw` runs one at tt, `make blocks` runs all of them
(`CORNER=ss_cold_high make blocks` for another corner), and `make crossings` runs every one at the
four crossings of the supply, temperature and process ranges. doc/crossings.rst gives the results.

`.ci/run` installs what the project uses and calls `make test`, which runs `signoff run` on each
configuration in signoff/ side by side. On a clean clone of commit ad7d2f3 in a fresh temporary
folder on this 8-core machine, with CI=true, an empty HOME and the locked rows beside the clone, it
exited 0 after 21 min (20 min 59 s for `make test`, 149 min of CPU): signoff/ota.toml,
signoff/bootsw.toml and signoff/fa_caps.toml ended SIGNOFF PASS and signoff/sha.toml SIGNOFF
OPEN, with every failing row in signoff/pending, both of its planted faults caught and the lock
check passed. The run before it, on commit f9f134f, gave the same figures to every digit but
exited 1 after 18 min 17 s, because model_agreement had come within its limit while it still stood
in signoff/pending; commit ad7d2f3 only takes that row out of the list and notes it in
doc/failures.rst. A third run, on commit 2baa5f7 (the model's amplifier built on the measured
half circuit and one netlist parser for the model and headroom benches, no circuit change), exited
0 after 26 min 49 s (191 min of CPU) with every figure the same to the last digit as in the run of
ad7d2f3. Before the DFC nodes were shared, the same work took 38 to 42 minutes on this
machine, whose speed varies during the day by up to a third. A 2-core machine was not tried.

On a fresh clone of commit ad7d2f3 with an empty HOME and only ngspice, signoff and the kit on the
path, with no build/ and no PYTHON_EXE, `make hold` built its venv, drew and extracted the OTA, the
switch and the capacitors and printed error_pct = 0.0146% at tt in 2 min 47 s.

The datasheet's tables and plots are made from a finished run: `make datasheet RUN=clone/build/signoff
ABOUT="one line on the run"` writes doc/datasheet_results.rst, and `make plots` with the same
arguments writes the PNG files in doc/ (the layout picture comes from layout/png.py).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the blocks, one hand-written subcircuit a file |
| layout/ | the OTA core's layout script, its own rule measurements, the finger merge of its extraction and its picture |
| trim/ | the tester trim procedure and the clock sequences of its bench |
| model/ | the settling and distortion model, read by the model bench (benches/model.py) |
| benches/ | signoff's benches: plain ngspice decks, the trim bench (trim.py), and the shared fixtures in common/ |
| benches/blocks/ | block testbenches and crossings.toml, their configuration outside CI |
| measure/ | the measurements that turn the benches' waveforms into figures |
| sizing/ | gm/ID sweeps and look-ups |
| signoff/ | sha.toml, and ota.toml, bootsw.toml and fa_caps.toml for the drawn leaves, the locked limits and the open list |
| doc/ | the datasheet with its table generator and plot scripts (doc/plots/), the design review table, the design failures met so far and the crossings |
| tests/ | unit tests, with tests/cases/ for inputs we write and tests/faults/ for the planted faults |
