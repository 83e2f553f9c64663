"""Run a block testbench (benches/blocks/) at one corner, outside signoff.

The deck keeps its title line and instantiates our subcircuits by name; every file in
circuits/ is included ahead of it, with the corner's models, temperature and vdd.
"""

import argparse
import sys
from pathlib import Path

from sizing import spice

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ss_hot": ("ss", 1.08, 85),
    "ff_cold": ("ff", 1.32, -40),
    "ff_hot": ("ff", 1.32, 85),
}


def assemble(deck_path, corner):
    process, vdd, temp = CORNERS[corner]
    title, _, body = Path(deck_path).read_text().partition("\n")
    circuits = sorted((ROOT / "circuits").glob("*.spice"))
    lines = [title, spice.header(process, temp), f".param vdd={vdd}"]
    lines += [f".include {path}" for path in circuits]
    return "\n".join(lines) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    folder = ROOT / "build" / "blocks" / name / args.corner
    log = spice.run(assemble(args.deck, args.corner), folder, name="run", timeout=1800)
    figures = [line for line in log.splitlines() if " = " in line and not line.startswith(("*", "Note"))]
    print("\n".join(figures))
    print(f"log: {folder / 'run.log'}", file=sys.stderr)


if __name__ == "__main__":
    main()
