"""Figures of the conversion benches, printed as `name = number` after each run."""

import math
import sys
from pathlib import Path

from .conversion import Setup, windowed
from .figures import parser, report
from .linearity import endpoint_inl, gain, worst_shift
from .waveform import MeasurementError, read_values, read_wrdata


def conversions(folder):
    """Every windowed conversion that a deck left in its run folder, in order."""
    results = []
    index = 0
    while (folder / f"values_{index}").exists():
        values = read_values(folder / f"values_{index}")
        try:
            setup = Setup(
                vdd=values["vdd"],
                vddpix=values["vddpix"],
                ramp_start=values["ramp_start"],
                period=values["period"],
                preset=int(round(values["preset"])),
                pedestal_mv=values["pedestal_mv"],
            )
        except KeyError as missing:
            raise MeasurementError(f"values_{index} lacks {missing}") from None
        wave = read_wrdata(folder / f"wave_{index}")
        results.append((windowed(wave, setup), values))
        index += 1
    if not results:
        raise MeasurementError(f"{folder} holds no conversion")
    return results


def first_pass_trips(results):
    """Clock-off trip of each conversion, in clock periods after the ramp start."""
    try:
        return [values["first_pass_trip"] for _, values in results]
    except KeyError:
        raise MeasurementError("a conversion lacks its first-pass trip") from None


def convert(results):
    (result, values), = results
    pedestal = values["pedestal_mv"]
    return {
        "code": result.code,
        "signal_mv": result.signal_mv,
        "code_error_lsb": result.error_lsb(pedestal),
        "power_uw": values["power_uw"],
    }


def gain5(results):
    levels = [result.signal_mv for result, _ in results]
    codes = [result.code for result, _ in results]
    return {"gain_code_per_mv": gain(levels, codes)}


def inl8(results):
    levels = [result.signal_mv for result, _ in results]
    codes = [result.code for result, _ in results]
    return {"inl_lsb": endpoint_inl(levels, codes), "gain_code_per_mv": gain(levels, codes)}


RIPPLE_PHASES_DEG = (0, 90, 180, 270)


def phase_shifts(results, amplitudes, bench):
    """Quiet run first, then each amplitude at the four phases in order.

    The trip shifts come from the first passes, whose clock is off, so the latch's kickback does not snap them.
    """
    count = 1 + len(amplitudes) * len(RIPPLE_PHASES_DEG)
    if len(results) != count:
        raise MeasurementError(f"the {bench} bench needs {count} conversions, found {len(results)}")
    trips = first_pass_trips(results)
    codes = [result.code for result, _ in results]
    figures = {"quiet_code": codes[0], "quiet_trip_lsb": trips[0]}
    for number, amplitude in enumerate(amplitudes):
        first = 1 + number * len(RIPPLE_PHASES_DEG)
        span = slice(first, first + len(RIPPLE_PHASES_DEG))
        for phase, code, trip in zip(RIPPLE_PHASES_DEG, codes[span], trips[span]):
            figures[f"code_shift_{amplitude}_{phase}deg"] = code - codes[0]
            figures[f"trip_shift_{amplitude}_{phase}deg"] = trip - trips[0]
        figures[f"trip_shift_{amplitude}_lsb"] = worst_shift(trips[0], trips[span])
        figures[f"shift_{amplitude}_lsb"] = worst_shift(codes[0], codes[span])
    return figures


def ripple(results):
    """Quiet VDDA, then 30 mV and 100 mV of ripple on it."""
    return phase_shifts(results, ("30mv", "100mv"), "ripple")


def ground(results):
    """Quiet ground, then 30 mV of bounce on the core's VSS."""
    return phase_shifts(results, ("30mv",), "ground")


def dark(results):
    """Pixel A, then pixel B, both dark.

    The pixel difference comes from the first passes, whose clock is off. In the clocked pass the latch's
    kickback snaps the preamp crossing to half clock periods, which hides most of the spread.
    """
    if len(results) != 2:
        raise MeasurementError(f"the dark bench needs 2 conversions, found {len(results)}")
    (first, values), _ = results
    trip_a, trip_b = first_pass_trips(results)
    return {
        "dark_code": first.code,
        "column_trip_lsb": first.code - first.ideal_code(values["pedestal_mv"]),
        "pixel_spread_lsb": (trip_b - trip_a) / math.sqrt(2),
    }


BENCHES = {"convert": convert, "gain5": gain5, "inl8": inl8, "ripple": ripple, "ground": ground, "dark": dark}


def main(argv=None):
    arguments_parser = parser(__doc__)
    arguments_parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = arguments_parser.parse_args(argv)
    return report(arguments, lambda folder: (BENCHES[arguments.bench](conversions(folder)), []))


if __name__ == "__main__":
    sys.exit(main())
