"""Figures of the digital-mode benches, printed as `name = number` after each run."""

import math
import sys
from dataclasses import dataclass

from .conversion import FULL_SCALE, WINDOW_CODES, counter_code
from .figures import parser, report
from .waveform import MeasurementError, read_values, read_wrdata

ZERO_RAMP_CODES = 64
LEAD_CODES = 16          # a window starts this many codes before its trip
FIRST_WINDOW_CODE = 3    # and never before this code
TRIP_AGREEMENT_LSB = 0.05


@dataclass
class Timing:
    vdd: float            # VDDA in V
    vddpix: float         # VDDPIX in V
    zero_start: float     # first code of the zero ramp in s
    ramp_start: float     # first code of the main ramp in s
    period: float         # counter clock period in s
    preset: int           # digital pedestal P
    pedestal_mv: float    # VTRIP - VREF in mV


@dataclass
class Trips:
    zero_lsb: float       # preamp zero crossing after the zero ramp starts, in clock periods
    main_lsb: float       # the same after the main ramp starts
    signal_mv: float      # column rise between the two falls of COL_EN
    aout_margin_mv: float # VTRIP - AOUT at its highest from the clear to the main window


@dataclass
class Conversion:
    code: int             # counter at the end, P + main - zero, not capped
    zero_code: int        # edges counted down before the zero decision, window start included
    main_code: int        # edges counted up before the main decision
    signal_mv: float


def timing(values):
    try:
        return Timing(
            vdd=values["vdd"],
            vddpix=values["vddpix"],
            zero_start=values["zero_start"],
            ramp_start=values["ramp_start"],
            period=values["period"],
            preset=int(round(values["digital_preset"])),
            pedestal_mv=values["pedestal_mv"],
        )
    except KeyError as missing:
        raise MeasurementError(f"the values lack {missing}") from None


def window_start(trip):
    return max(math.floor(trip) - LEAD_CODES, FIRST_WINDOW_CODE)


def column_signal_mv(wave, setup):
    """Column rise from the integrated level (first fall of COL_EN) to the reset level (second fall).

    AZ must fall between the two, so that the auto-zero takes in the first fall's injection.
    """
    falls = wave.crossings("col_en", setup.vddpix / 2, -1)
    if len(falls) != 2:
        raise MeasurementError(f"COL_EN falls {len(falls)} times, not twice")
    first, second = falls
    autozero = wave.first_crossing("az", setup.vdd / 2, -1)
    if not first < autozero < second:
        raise MeasurementError("AZ does not fall between the two falls of COL_EN")
    return 1000.0 * (wave.at("col", second) - wave.at("col", first))


def highest(wave, name, start, stop):
    if stop <= start:
        raise MeasurementError("empty interval")
    inside = [value for time, value in zip(wave.time, wave[name]) if start < time < stop]
    return max([wave.at(name, start), wave.at(name, stop)] + inside)


def first_pass(wave, setup, values=None):
    """Both clock-off trips, the column signal and the AOUT margin before the main window.

    In a whole row the clear pulse starts three clocks and 5 ns before the main ramp. From then until the
    main window's first clock AOUT must stay below VTRIP, or a clocked latch sets DEC before the ramp.
    """
    zero_stop = setup.zero_start + ZERO_RAMP_CODES * setup.period
    zero = wave.first_crossing("pre", 0.0, +1, start=setup.zero_start, stop=zero_stop)
    main = wave.first_crossing("pre", 0.0, +1, start=setup.ramp_start)
    zero_lsb = (zero - setup.zero_start) / setup.period
    main_lsb = (main - setup.ramp_start) / setup.period
    if values is not None:
        for name, found in (("first_pass_zero_trip", zero_lsb), ("first_pass_main_trip", main_lsb)):
            if name not in values:
                raise MeasurementError(f"the values lack {name}")
            if abs(values[name] - found) > TRIP_AGREEMENT_LSB:
                raise MeasurementError(f"{name} is {values[name]:g} in the deck and {found:g} on the waveform")
    clear = setup.ramp_start - FIRST_WINDOW_CODE * setup.period - 5.05e-9
    window = setup.ramp_start + (window_start(main_lsb) - FIRST_WINDOW_CODE) * setup.period - 50e-12
    margin = -1000.0 * highest(wave, "preamp_in", clear, window)
    if margin <= 0:
        raise MeasurementError(f"AOUT reaches VTRIP ({-margin:.1f} mV above) between the clear and the main window")
    return Trips(zero_lsb=zero_lsb, main_lsb=main_lsb, signal_mv=column_signal_mv(wave, setup), aout_margin_mv=margin)


def counted(wave, half, start, stop, name):
    """Clock edges counted before DEC in one window, from LOAD or the clear falling."""
    edges = wave.crossings("clk", half, +1, start=start, stop=stop)[:WINDOW_CODES]
    if len(edges) < 2:
        raise MeasurementError(f"no counted clock edge in the {name} window")
    if wave.at("dec", edges[0]) > half:
        raise MeasurementError(f"DEC is already high at the first counted edge of the {name} window")
    seen = [edge for edge in edges if wave.at("dec", edge) > half]
    if not seen:
        raise MeasurementError(f"DEC never rises inside the {name} window")
    return edges.index(seen[0])


def single_pulse(wave, name, half):
    rises = wave.crossings(name, half, +1)
    falls = wave.crossings(name, half, -1)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasurementError(f"{name.upper()} is not one pulse")
    return rises[0], falls[0]


def capped(count):
    return min(max(count, 0), FULL_SCALE)


def windowed(wave, setup, values):
    """Both windows of one row: down from the preload until the zero decision, up from the clear until the main.

    The preload takes in the edges before each window, so the counter must end on P + main - zero, and it is
    checked against the edges of both windows.
    """
    half = setup.vdd / 2
    try:
        zero_start = int(round(values["zero_window_start"]))
        main_start = int(round(values["main_window_start"]))
        preload = int(round(values["preload"]))
    except KeyError as missing:
        raise MeasurementError(f"the values lack {missing}") from None
    if preload != setup.preset + main_start - zero_start:
        raise MeasurementError(f"preload {preload} is not P + {main_start} - {zero_start}")
    load_falls = [time for time in wave.crossings("load", half, -1) if time > setup.zero_start]
    if len(load_falls) != 1:
        raise MeasurementError("LOAD does not fall once on the zero ramp")
    load_fall = load_falls[0]
    clear_rise, clear_fall = single_pulse(wave, "clear", half)
    if not load_fall < clear_rise:
        raise MeasurementError("the clear comes before LOAD")
    for name, when in (("LOAD", load_fall - 1e-9), ("the clear", clear_fall - 1e-9)):
        if wave.at("latch_load", when) < half:
            raise MeasurementError(f"the core's LOAD pin is low during {name}")
    for edge_name, when in (("LOAD", load_fall), ("clear", clear_rise), ("clear", clear_fall)):
        if wave.at("clk", when) > half:
            raise MeasurementError(f"CLK is high at an edge of {edge_name}")

    zero_count = counted(wave, half, load_fall, clear_rise, "zero")
    if wave.at("up", load_fall) > half:
        raise MeasurementError("the counter counts up in the zero window")
    if wave.at("done", clear_rise) < 0.5:
        raise MeasurementError("the counter did not stop on the zero decision")
    after_zero = counter_code(wave, clear_rise)
    if after_zero != capped(preload - zero_count):
        raise MeasurementError(f"counter reads {after_zero} after the zero window, the edges give {preload - zero_count}")

    main_count = counted(wave, half, clear_fall, None, "main")
    if wave.at("up", clear_fall) < half:
        raise MeasurementError("the counter counts down in the main window")
    if wave.at("done", wave.time[-1]) < 0.5:
        raise MeasurementError("the counter did not stop on the main decision")
    zero_code = zero_start + zero_count
    main_code = main_start + main_count
    code = setup.preset + main_code - zero_code
    read = counter_code(wave)
    if read != capped(preload - zero_count + main_count) or read != capped(code):
        raise MeasurementError(f"counter reads {read}, the clock edges give {code}")
    return Conversion(code=code, zero_code=zero_code, main_code=main_code, signal_mv=column_signal_mv(wave, setup))


def rows(folder):
    """Every conversion that a digital-mode deck left: values, clock-off pass and windowed pass if run."""
    found = []
    index = 0
    while (folder / f"values_{index}").exists():
        values = read_values(folder / f"values_{index}")
        setup = timing(values)
        trips = first_pass(read_wrdata(folder / f"first_{index}"), setup, values)
        conversion = None
        if "preload" in values:
            conversion = windowed(read_wrdata(folder / f"wave_{index}"), setup, values)
        found.append((values, setup, trips, conversion))
        index += 1
    if not found:
        raise MeasurementError(f"{folder} holds no conversion")
    return found


def level_of(found, level_mv):
    matches = [row for row in found if row[0].get("level_mv") == level_mv]
    if len(matches) != 1:
        raise MeasurementError(f"the bench needs one conversion at {level_mv:g} mV, found {len(matches)}")
    return matches[0]


def dds(found):
    """500 mV converted through both windows, and the AOUT check at dark and at 990 mV."""
    values, setup, trips, conversion = level_of(found, 500)
    if conversion is None:
        raise MeasurementError("the 500 mV conversion ran no clocked windows")
    figures = {
        "code": conversion.code,
        "zero_code": conversion.zero_code,
        "main_code": conversion.main_code,
        "signal_mv": conversion.signal_mv,
        "code_error_lsb": abs(conversion.code - (setup.preset + conversion.signal_mv)),
        "zero_trip_lsb": trips.zero_lsb,
        "main_trip_lsb": trips.main_lsb,
    }
    for level, name in ((0, "dark"), (500, "500mv"), (990, "990mv")):
        figures[f"aout_margin_{name}_mv"] = level_of(found, level)[2].aout_margin_mv
    return figures


def dds_dark(found):
    """Column offset at dark in both modes, and the digital-mode gain up to a conversion near 500 mV.

    The analog-mode offset is the main trip alone against its pedestal, which is what that mode reads.
    """
    _, setup, dark, _ = level_of(found, 0)
    bright = [row for row in found if row[0].get("level_mv", 0) > 0]
    if len(bright) != 1:
        raise MeasurementError(f"the bench needs one lit conversion, found {len(bright)}")
    lit = bright[0][2]
    span = lit.signal_mv - dark.signal_mv
    if span < 100:
        raise MeasurementError(f"the lit conversion is only {span:.1f} mV above dark")
    dark_difference = dark.main_lsb - dark.zero_lsb
    return {
        "offset_lsb": dark_difference - dark.signal_mv,
        "analog_offset_lsb": dark.main_lsb - setup.pedestal_mv - dark.signal_mv,
        "zero_trip_lsb": dark.zero_lsb,
        "main_trip_lsb": dark.main_lsb,
        "dark_signal_mv": dark.signal_mv,
        "lit_signal_mv": lit.signal_mv,
        "gain_code_per_mv": (lit.main_lsb - lit.zero_lsb - dark_difference) / span,
        "aout_margin_dark_mv": dark.aout_margin_mv,
    }


BENCHES = {"dds": dds, "dds_dark": dds_dark}


def main(argv=None):
    arguments_parser = parser(__doc__)
    arguments_parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = arguments_parser.parse_args(argv)
    return report(arguments, lambda folder: (BENCHES[arguments.bench](rows(folder)), []))


if __name__ == "__main__":
    sys.exit(main())
