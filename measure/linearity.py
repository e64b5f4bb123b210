"""Gain, end-point INL and code shifts over several conversions."""

from .waveform import MeasurementError


def gain(levels_mv, codes):
    """Least-squares slope of code against column signal, in codes per mV."""
    if len(levels_mv) != len(codes) or len(codes) < 2:
        raise MeasurementError("a gain needs two or more level and code pairs")
    count = len(codes)
    mean_x = sum(levels_mv) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in levels_mv)
    if sxx == 0:
        raise MeasurementError("the levels do not spread")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(levels_mv, codes))
    return sxy / sxx


def endpoint_inl(levels_mv, codes):
    """Largest distance of a code from the line through the end points, in codes."""
    if len(levels_mv) != len(codes) or len(codes) < 3:
        raise MeasurementError("an INL needs three or more level and code pairs")
    pairs = sorted(zip(levels_mv, codes))
    (x0, y0), (x1, y1) = pairs[0], pairs[-1]
    if x1 == x0:
        raise MeasurementError("the end points coincide")
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise MeasurementError("codes do not rise with the signal")
    return max(abs(y - (y0 + slope * (x - x0))) for x, y in pairs)


def worst_shift(reference, shifted):
    """Largest code shift, either sign, of several runs from one reference run."""
    if not shifted:
        raise MeasurementError("no shifted run")
    return max(abs(value - reference) for value in shifted)
