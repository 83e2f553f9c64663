"""Clock and input sequences of the tester, written as PWL sources for the trim bench.

The timing follows benches/common/sha_fixture.spice at every rate: hold first, 1 ns of non-overlap
on both edges, ph1a falling 0.5 ns ahead of ph1, 150 ps edges through 50 ohm, and the input moving
to the next level at the start of each hold."""

from dataclasses import dataclass

from measure.wave import MeasureError

EDGE = 150e-12
GAP = 1e-9
ADVANCE = 0.5e-9
SOURCE_OHMS = 50
MATCH = 0.5e-9


@dataclass(frozen=True)
class Sample:
    """One held sample of the sequence: its nominal sampling instant and end of hold."""
    rate: float
    level: float
    taken: float
    end: float


@dataclass
class Sequence:
    """Alternating hold and track phases; samples lists those the bench measures."""
    phases: list
    levels: list
    samples: list
    stop: float


def sequence(steps, warmup=300e-9, warmup_rate=20e6):
    """A warm-up at warmup_rate up to the start of the hold at `warmup`, then for each step
    (rate, count, level) count samples, each tracked and held at that rate. The input alternates in
    sign with every hold, starting negative as in the fixture, at the level of the sample it feeds."""
    if not steps:
        raise MeasureError("a sequence needs at least one step")
    cycles = round(warmup * warmup_rate)
    if cycles < 1 or abs(cycles / warmup_rate - warmup) > 1e-15:
        raise MeasureError(f"the warm-up of {warmup:.3g} s is no whole number of cycles")
    for rate, count, level in steps:
        if not rate > 0 or not count >= 1 or not level > 0:
            raise MeasureError(f"step ({rate}, {count}, {level}) is not a rate, a count and a level")

    def sign(hold):
        return -1 if hold % 2 == 0 else 1

    phases, levels, samples = [], [], []
    time = 0.0
    half = 0.5 / warmup_rate
    amplitude = steps[0][2]

    # warm-up, ending on the hold before the first measured track
    for k in range(cycles):
        phases.append(("hold", time, half))
        levels.append([time, sign(k) * amplitude])
        time += half
        if k < cycles - 1:
            phases.append(("track", time, half))
            time += half

    # measured samples: the level moves at the hold before each track
    for rate, count, level in steps:
        half = 0.5 / rate
        for _ in range(count):
            hold = len(levels) - 1
            levels[-1][1] = sign(hold) * level
            phases.append(("track", time, half))
            taken = time + half - GAP
            time += half
            phases.append(("hold", time, half))
            samples.append(Sample(rate, sign(hold) * level, taken, time + half - GAP))
            levels.append([time, sign(hold + 1) * level])
            time += half
    return Sequence(phases, [tuple(level) for level in levels], samples, time)


def _pwl(points):
    text = " ".join(f"{time:.10g} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def clock_points(sequence, kind, vdd, advance=0.0):
    """PWL corners of one clock: high through each phase of `kind` but the last GAP (+ advance)."""
    points = [(0.0, 0.0)]
    for name, start, length in sequence.phases:
        if name != kind:
            continue
        fall = start + length - GAP - advance
        if start == 0.0:
            points = [(0.0, vdd)]
        else:
            points += [(start, 0.0), (start + EDGE, vdd)]
        points += [(fall, vdd), (fall + EDGE, 0.0)]
    return points


def input_points(sequence, vcm, side):
    """PWL corners of one input pin (side +1 for inp, -1 for inn); each level moves at its hold's start."""
    points = []
    previous = None
    for start, level in sequence.levels:
        value = vcm + side * level / 2
        if previous is None:
            points.append((0.0, value))
        else:
            points += [(start, previous), (start + EDGE, value)]
        previous = value
    return points


def fixture(sequence, vdd, code):
    """Trim pins, clocks, inputs and load, as sha_fixture.spice but with these PWL sources."""
    if code not in range(8):
        raise MeasureError(f"code {code} lies outside the trim range")
    bits = [(code >> bit) & 1 for bit in range(3)]
    vcm = vdd / 2
    lines = ["* trim pins"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value:.6g}" for bit, value in enumerate(bits)]
    lines += [
        "* clocks and inputs through 50 ohm",
        f"vph2 ph2src 0 {_pwl(clock_points(sequence, 'hold', vdd))}",
        f"vph1 ph1src 0 {_pwl(clock_points(sequence, 'track', vdd))}",
        f"vph1a ph1asrc 0 {_pwl(clock_points(sequence, 'track', vdd, ADVANCE))}",
        f"vinp inpsrc 0 {_pwl(input_points(sequence, vcm, +1))}",
        f"vinn innsrc 0 {_pwl(input_points(sequence, vcm, -1))}",
    ]
    lines += [f"r{name} {name}src {name} {SOURCE_OHMS}" for name in ("ph1", "ph1a", "ph2", "inp", "inn")]
    lines += ["* next stage", "cloadp outp 0 2p", "cloadn outn 0 2p"]
    return "\n".join(lines) + "\n"


def match(sequence, pairs):
    """The measured (sampling instant, end of hold) pair of each sample of the sequence.
    Every sample must find its pair within MATCH of its nominal instants."""
    found = []
    for sample in sequence.samples:
        near = [pair for pair in pairs if abs(pair[0] - sample.taken) < MATCH]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} sampling edges near {sample.taken:.4g} s")
        if abs(near[0][1] - sample.end) > MATCH:
            raise MeasureError(f"the hold after {sample.taken:.4g} s ends at {near[0][1]:.4g} s, "
                               f"not near {sample.end:.4g} s")
        found.append(near[0])
    return found
