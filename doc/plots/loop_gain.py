"""Flip-around loop gain in hold over the eight trim codes at tt (Middlebrook tables)."""

import math
import sys
from pathlib import Path

from matplotlib import colormaps

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plots import common  # noqa: E402
from measure import loopgain  # noqa: E402
from measure.loop_figures import CODES, loop_gain  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CORNER = "tt"
LOWEST_HZ = 1e6


def loop_curves(folder):
    """Per code: frequency, |T| in dB and phase in degrees from LOWEST_HZ up, with its phase margin
    and crossover. The phase is shifted by whole turns to lie in (-360, 0] at crossover."""
    curves = {}
    for code in CODES:
        frequency, loop = loop_gain(folder, code)
        margin, crossing = loopgain.phase_margin(frequency, loop)
        kept = [k for k, f in enumerate(frequency) if f >= LOWEST_HZ]
        if len(kept) < 2:
            raise MeasureError(f"loop{code}: fewer than two points above {LOWEST_HZ:g} Hz")
        phase = loopgain.unwrapped_phase_deg([loop[k] for k in kept])
        near = min(range(len(kept)), key=lambda k: abs(frequency[kept[k]] - crossing))
        turn = 360 * round((phase[near] - (margin - 180)) / 360)
        magnitude = [20 * math.log10(abs(loop[k])) for k in kept]
        curves[code] = ([frequency[k] for k in kept], magnitude, [p - turn for p in phase], margin, crossing)
    return curves


def draw(args):
    curves = loop_curves(args.run / "sha" / "spec" / "loop" / CORNER)
    figure, (top, bottom) = common.new_figure(rows=2)
    colours = colormaps["viridis"]
    for code, (frequency, magnitude, phase, margin, crossing) in curves.items():
        colour = colours(code / 7)
        label = f"code {code}: {margin:.1f} deg at {crossing / 1e6:.0f} MHz"
        top.semilogx(frequency, magnitude, color=colour, lw=1, label=label)
        bottom.semilogx(frequency, phase, color=colour, lw=1)
    top.axhline(0, color="0.4", lw=0.6)
    bottom.axhline(-180, color="0.4", lw=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, None)
    for axes in (top, bottom):
        axes.grid(True, which="both", lw=0.3)
    top.legend(fontsize=6, ncol=2, loc="upper right")
    files = f"sha/spec/loop/{CORNER}/loop{{0..7}}_v.txt and _i.txt, from {LOWEST_HZ / 1e6:g} MHz"
    common.save(figure, args.out, f"Flip-around loop gain in hold at {CORNER}, every trim code",
                common.footnote(args, files, common.sha_source(args.clone, "loop")))


def main(argv=None):
    return common.run_main("loop_gain", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
