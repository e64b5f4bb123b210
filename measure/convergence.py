"""Convergence of the conversion benches: the same runs at two solver tolerances, conversion by conversion."""

import sys
from dataclasses import dataclass
from pathlib import Path

from .post import conversions
from .waveform import MeasurementError

TRIP_LIMIT_LSB = 0.25
SIGNAL_LIMIT_MV = 0.25


@dataclass
class Point:
    code: int
    trip_lsb: float       # first-pass trip less the column signal and the pedestal
    signal_mv: float


def points(folder):
    """Each conversion of one run folder as a Point."""
    result = []
    for conversion, values in conversions(Path(folder)):
        trip = values["first_pass_trip"] - conversion.signal_mv - values["pedestal_mv"]
        result.append(Point(conversion.code, trip, conversion.signal_mv))
    return result


def compare(loose, tight):
    """Rows of (index, loose point, tight point, trip shift, signal shift, within limits)."""
    if len(loose) != len(tight):
        raise MeasurementError(f"{len(loose)} conversions against {len(tight)}")
    rows = []
    for index, (first, second) in enumerate(zip(loose, tight)):
        trip_shift = second.trip_lsb - first.trip_lsb
        signal_shift = second.signal_mv - first.signal_mv
        held = abs(trip_shift) <= TRIP_LIMIT_LSB and abs(signal_shift) <= SIGNAL_LIMIT_MV
        rows.append((index, first, second, trip_shift, signal_shift, held))
    return rows


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or len(arguments) % 3:
        print("usage: python3 -m measure.convergence LABEL LOOSE_FOLDER TIGHT_FOLDER [LABEL LOOSE TIGHT ...]",
              file=sys.stderr)
        return 2
    failed = 0
    print("| run | # | code | code tight | trip (LSB) | trip tight | signal (mV) | signal tight | held |")
    print("|---|---|---|---|---|---|---|---|---|")
    for start in range(0, len(arguments), 3):
        label, loose, tight = arguments[start:start + 3]
        try:
            rows = compare(points(loose), points(tight))
        except (MeasurementError, KeyError) as error:
            print(f"error: {label}: {error}", file=sys.stderr)
            return 1
        for index, first, second, _, _, held in rows:
            failed += not held
            print(f"| {label} | {index} | {first.code} | {second.code} | {first.trip_lsb:.3f} "
                  f"| {second.trip_lsb:.3f} | {first.signal_mv:.3f} | {second.signal_mv:.3f} | "
                  f"{'yes' if held else 'no'} |")
    print(f"{failed} conversions moved by more than {TRIP_LIMIT_LSB} LSB or {SIGNAL_LIMIT_MV} mV")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
