"""Shared set-up of the datasheet plots: arguments, the run's source label, size and footnote."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "doc"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from datasheet_tables import DatasheetError, read_config, source_text  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

WIDTH, HEIGHT, DPI = 7.0, 4.5, 100
LARGEST_BYTES = 80_000


def arguments(name, argv=None):
    parser = argparse.ArgumentParser(description=f"datasheet plot {name}")
    parser.add_argument("run", help="the build/signoff folder of a clone")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--about", required=True, help="one line on the run")
    parser.add_argument("--clone", help="the clone's root (default: two levels above the run folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / f"{name}.png"))
    args = parser.parse_args(argv)
    args.run = Path(args.run)
    args.clone = Path(args.clone) if args.clone else args.run.resolve().parent.parent
    return args


def sha_config(clone):
    return read_config(clone, "signoff/sha.toml")


def sha_source(clone, bench):
    """What the sample-and-hold rows of one bench simulate, as the datasheet names it."""
    return source_text(sha_config(clone), {"schematic"}, bench)


def corner_vdd(clone, corner):
    for each in sha_config(clone)["corners"]:
        if each["name"] == corner:
            return float(each["vdd"])
    raise DatasheetError(f"signoff/sha.toml has no corner {corner}")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, out, title, footnote):
    """Writes the PNG with the run and the source in its footnote; an oversized picture is an error."""
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    out = Path(out)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of 128 colours keeps a line plot near a third of its RGBA size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(out, optimize=True)
    size = out.stat().st_size
    if size > LARGEST_BYTES:
        raise DatasheetError(f"{out}: {size} bytes, over {LARGEST_BYTES}")
    print(f"wrote {out}")


def footnote(args, files, source):
    return f"Run: commit {args.commit}, {args.about}. Data: {files} ({source})."


def run_main(name, draw, argv=None):
    args = arguments(name, argv)
    try:
        draw(args)
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
