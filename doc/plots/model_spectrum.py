"""The model's output spectrum of a full-scale input near Nyquist, at tt."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plots import common  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

CORNER = "tt"


def spectrum(path):
    """Frequency (Hz) and power (dB against the fundamental) of the model's record."""
    table = read(path, ["frequency", "power_db"])
    frequency, power = table["frequency"], table["power_db"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequencies do not rise")
    if max(power) > 0.01 or min(abs(value) for value in power) > 0.01:
        raise MeasureError(f"{path}: no fundamental at 0 dB")
    return frequency, power


def sfdr_limit(clone):
    rows = [row for row in common.sha_config(clone)["rows"] if row["figure"] == "model.sfdr_db"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise MeasureError("signoff/sha.toml has no single SFDR row with a least value")
    return float(rows[0]["min"])


def draw(args):
    path = args.run / "sha" / "spec" / "model" / CORNER / "spectrum.txt"
    frequency, power = spectrum(path)
    limit = sfdr_limit(args.clone)
    figure, axes = common.new_figure()
    axes.plot([f / 1e6 for f in frequency], power, color="tab:blue", lw=0.8)
    axes.axhline(-limit, color="tab:red", lw=0.8, ls="--", label=f"{limit:g} dB below the fundamental")
    axes.set_ylim(min(power) - 10, 5)
    axes.set_xlim(0, frequency[-1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the fundamental (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper right")
    files = f"sha/spec/model/{CORNER}/spectrum.txt"
    common.save(figure, args.out, f"Model output spectrum, full-scale input near Nyquist, {CORNER}",
                common.footnote(args, files, "model"))


def main(argv=None):
    return common.run_main("model_spectrum", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
