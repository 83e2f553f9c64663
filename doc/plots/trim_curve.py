"""The trim curve at every corner: the tester's worst difference and the exhaustive 20 MS/s error
against the code, with the tester's pick and the exhaustive best marked."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plots import common  # noqa: E402
from datasheet_tables import need, read_figures  # noqa: E402

CODES = range(8)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_cold": "tab:purple",
           "ff_hot": "tab:orange"}


def corner_names(clone):
    return [each["name"] for each in common.sha_config(clone)["corners"]]


def trim_curve(path):
    """Per code, the tester's worst difference and the 20 MS/s error in uV, with the pick and the
    exhaustive best."""
    figures, _ = read_figures(path)
    differences = [1000 * need(figures, f"diff_code{code}_mv", path) for code in CODES]
    errors = [1000 * need(figures, f"error_code{code}_mv", path) for code in CODES]
    pick, best = int(need(figures, "code", path)), int(need(figures, "best_code", path))
    if pick not in CODES or best not in CODES:
        raise common.DatasheetError(f"{path}: a code outside 0 to 7")
    return differences, errors, pick, best


def draw(args):
    corners = corner_names(args.clone)
    curves = {corner: trim_curve(args.run / "sha" / "spec" / "trim" / corner / "command.log")
              for corner in corners}
    figure, (top, bottom) = common.new_figure(rows=2)
    for corner, (differences, errors, pick, best) in curves.items():
        colour = COLOURS.get(corner, "0.3")
        top.plot(CODES, differences, color=colour, lw=1, marker=".", label=f"{corner}: pick {pick}")
        top.plot([pick], [differences[pick]], color=colour, marker="o", ms=7, mfc="none")
        bottom.plot(CODES, errors, color=colour, lw=1, marker=".", label=f"{corner}: best {best}")
        bottom.plot([best], [errors[best]], color=colour, marker="s", ms=7, mfc="none")
    top.set_ylabel("tester's worst\ndifference (uV)")
    bottom.set_ylabel("20 MS/s error (uV)")
    bottom.set_xlabel("trim code")
    for axes in (top, bottom):
        axes.set_ylim(0, None)
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=6, ncol=3, loc="upper right")
    files = "sha/spec/trim/{" + ",".join(corners) + "}/command.log"
    common.save(figure, args.out, "Trim curve at every corner (circle: tester's pick, square: exhaustive best)",
                common.footnote(args, files, common.sha_source(args.clone, "trim")))


def main(argv=None):
    return common.run_main("trim_curve", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
