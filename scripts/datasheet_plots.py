"""Plots of the datasheet from the runs of scripts/datasheet.sh: python3 scripts/datasheet_plots.py RUNS DOC"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.post import RIPPLE_PHASES_DEG, conversions  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)


def run_folder(runs, bench, corner):
    folder = runs / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing")
    return folder


def figures(log):
    """Every `name = number` line of a log."""
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSFER AT EIGHT LEVELS
def transfer(runs, doc):
    results = conversions(run_folder(runs, "inl8", "tt"))
    pairs = sorted((result.signal_mv, result.code) for result, _ in results)
    levels = [level for level, _ in pairs]
    codes = [code for _, code in pairs]
    (x0, y0), (x1, y1) = pairs[0], pairs[-1]
    slope = (y1 - y0) / (x1 - x0)
    inl = [code - (y0 + slope * (level - x0)) for level, code in pairs]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(levels, codes, "o", label="counter code")
    upper.plot([x0, x1], [y0, y1], "-", label=f"end-point line, {slope:.4f} code/mV")
    upper.set_ylabel("code")
    upper.legend()
    upper.grid(True)
    lower.plot(levels, inl, "o-")
    lower.axhline(2, color="grey", linestyle="--")
    lower.axhline(-2, color="grey", linestyle="--")
    lower.set_xlabel("column signal (mV)")
    lower.set_ylabel("INL (LSB)")
    lower.grid(True)
    save(figure, doc / "transfer.png")


# CODE SHIFT UNDER RIPPLE
def ripple(runs, doc):
    results = conversions(run_folder(runs, "ripple", "tt"))
    count = 1 + 2 * len(RIPPLE_PHASES_DEG)
    if len(results) != count:
        raise MeasurementError(f"the ripple run holds {len(results)} conversions, not {count}")
    codes = [result.code for result, _ in results]
    trips = [values["first_pass_trip"] for _, values in results]
    phases = list(RIPPLE_PHASES_DEG)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for amplitude, first, marker, nudge in (("30 mV", 1, "o", -4), ("100 mV", 1 + len(phases), "s", 4)):
        span = slice(first, first + len(phases))
        shifted = [phase + nudge for phase in phases]
        upper.plot(shifted, [code - codes[0] for code in codes[span]], marker, label=amplitude)
        lower.plot(phases, [trip - trips[0] for trip in trips[span]], marker + "-", label=amplitude)
    upper.axhline(1, color="grey", linestyle="--")
    upper.axhline(-1, color="grey", linestyle="--")
    upper.set_ylabel("code shift (LSB)")
    upper.legend(fontsize="small")
    upper.grid(True)
    lower.set_xticks(phases)
    lower.set_xlabel("ripple phase against the clock (deg)")
    lower.set_ylabel("trip shift (LSB)")
    lower.grid(True)
    save(figure, doc / "ripple.png")


# FULL-RAMP LINEARITY OF THE MODEL
def model_linearity(runs, doc):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        table = run_folder(runs, "model", corner) / "model" / "linearity"
        if not table.is_file():
            raise MeasurementError(f"{table} is missing")
        rows = [line.split() for line in table.read_text().splitlines()[1:]]
        try:
            codes = [int(row[0]) for row in rows]
            dnl = [float(row[1]) for row in rows]
            inl = [float(row[2]) for row in rows]
        except (IndexError, ValueError):
            raise MeasurementError(f"{table} is garbled") from None
        upper.plot(codes, dnl, linewidth=0.8, label=corner)
        lower.plot(codes, inl, linewidth=0.8, label=corner)
    upper.set_ylabel("DNL (LSB)")
    upper.legend(fontsize="small")
    upper.grid(True)
    lower.set_xlabel("code")
    lower.set_ylabel("INL, end-point (LSB)")
    lower.grid(True)
    save(figure, doc / "model_linearity.png")


# NOISE TERMS
NOISE_TERMS = (("ktc_uv", "kT/C"), ("frozen_uv", "ota frozen at AZ"), ("decision_uv", "at the decision"),
               ("column_uv", "column"), ("readout_uv", "readout total"))


def noise(runs, doc):
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.25
    for offset, corner in enumerate(CORNERS):
        values = figures(run_folder(runs, "noise", corner) / "post.log")
        missing = [name for name, _ in NOISE_TERMS if name not in values]
        if missing:
            raise MeasurementError(f"noise at {corner} lacks {', '.join(missing)}")
        positions = [index + (offset - 1) * width for index in range(len(NOISE_TERMS))]
        axis.bar(positions, [values[name] for name, _ in NOISE_TERMS], width, label=corner)
    axis.axhline(600, color="grey", linestyle="--")
    axis.set_xticks(range(len(NOISE_TERMS)))
    axis.set_xticklabels([label for _, label in NOISE_TERMS], fontsize="small")
    axis.set_ylabel("rms at the column (uV)")
    axis.legend()
    axis.grid(True, axis="y")
    save(figure, doc / "noise.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, doc = Path(argv[1]), Path(argv[2])
    try:
        transfer(runs, doc)
        ripple(runs, doc)
        model_linearity(runs, doc)
        noise(runs, doc)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
