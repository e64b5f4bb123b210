"""One windowed conversion: counter code, window validity, sub-LSB trip and column signal."""

from dataclasses import dataclass

from .waveform import MeasurementError

WINDOW_CODES = 32
FULL_SCALE = 1023


@dataclass
class Setup:
    vdd: float            # VDDA in V
    vddpix: float         # VDDPIX in V
    ramp_start: float     # time of code 0 in s
    period: float         # counter clock period in s
    preset: int           # code loaded on LOAD
    pedestal_mv: float    # VTRIP - VREF in mV


@dataclass
class Conversion:
    code: int             # preset plus the counted edges up to the decision, not capped at full scale
    trip_lsb: float       # preamp zero crossing after the ramp start, in clock periods
    signal_mv: float      # column rise between AZ falling and COL_EN falling
    first_counted_edge: float
    decision_edge: float

    def ideal_code(self, pedestal_mv):
        return self.signal_mv + pedestal_mv

    def error_lsb(self, pedestal_mv):
        return abs(self.code - self.ideal_code(pedestal_mv))


def counter_code(wave, when=None):
    """Code on the counter's outputs (c0 ... c9 at 0 or 1 V), by default at the record's end."""
    when = wave.time[-1] if when is None else when
    code = 0
    for bit in range(10):
        level = wave.at(f"c{bit}", when)
        if 0.2 < level < 0.8:
            raise MeasurementError(f"counter bit {bit} is undefined ({level:.3f} V)")
        code |= (level > 0.5) << bit
    return code


def trip_lsb(wave, setup):
    """Sub-LSB trip: the first rising zero crossing of the preamp output after the ramp starts."""
    crossing = wave.first_crossing("pre", 0.0, +1, start=setup.ramp_start)
    return (crossing - setup.ramp_start) / setup.period


def column_signal_mv(wave, setup):
    """Column rise from the integrated level (AZ falling) to the reset level (COL_EN falling)."""
    sampled = wave.first_crossing("az", setup.vdd / 2, -1)
    held = wave.first_crossing("col_en", setup.vddpix / 2, -1, start=sampled)
    return 1000.0 * (wave.at("col", held) - wave.at("col", sampled))


def windowed(wave, setup):
    """Check the 32-code window and read the code; refuse a conversion that the window did not hold."""
    half = setup.vdd / 2
    falls = wave.crossings("load", half, -1)
    if not falls:
        raise MeasurementError("LOAD never falls")
    load_fall = falls[-1]
    edges = wave.crossings("clk", half, +1, start=load_fall)
    if len(edges) < 2:
        raise MeasurementError("no counted clock edge after LOAD falls")
    edges = edges[:WINDOW_CODES]
    first = edges[0]
    if wave.at("dec", first) > half:
        raise MeasurementError("DEC is already high at the first counted edge")
    seen = [edge for edge in edges if wave.at("dec", edge) > half]
    if not seen:
        raise MeasurementError("DEC never rises inside the window")
    decision = seen[0]
    counted = edges.index(decision)
    if wave.at("done", wave.time[-1]) < 0.5:
        raise MeasurementError("the counter did not stop")
    # A decision past full scale is read from the edges, so a high error near the top is not hidden by the
    # counter's saturation. The counter must still hold the smaller of that count and 1023.
    decided = setup.preset + counted
    read = counter_code(wave)
    if read != min(decided, FULL_SCALE):
        raise MeasurementError(f"counter reads {read}, the clock edges give {decided}")
    return Conversion(
        code=decided,
        trip_lsb=trip_lsb(wave, setup),
        signal_mv=column_signal_mv(wave, setup),
        first_counted_edge=first,
        decision_edge=decision,
    )
