# Response measurements

import numpy as np


class MeasureError(ValueError):
    """A response that the measurement can't read."""


def _checked(frequency, *traces):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError(f"a frequency axis needs at least two points, not {frequency.shape}")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError("the frequency axis must rise from zero or above")
    checked = []
    for trace in traces:
        trace = np.asarray(trace)
        if trace.shape != frequency.shape:
            raise MeasureError(f"a trace of {trace.shape} points does not fit a {frequency.shape} axis")
        if not np.all(np.isfinite(trace)):
            raise MeasureError("a trace holds values that are not finite")
        checked.append(trace)
    return frequency, checked


def level_at(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated on log axes."""
    frequency, (magnitude,) = _checked(frequency, np.abs(magnitude))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def bandwidth(frequency, magnitude, reference=100e6):
    """Frequency of the last fall through 3 dB below the level at the reference frequency."""
    frequency, (magnitude,) = _checked(frequency, np.abs(magnitude))
    level = level_at(frequency, magnitude, reference) / np.sqrt(2)

    # Take the last downward crossing, as ngspice's meas fall=last does
    above = magnitude >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[frequency[falls + 1] > reference]
    if len(falls) == 0:
        raise MeasureError(f"the response never falls 3 dB below its {reference:g} Hz level in the sweep")
    index = falls[-1]

    # Interpolate the crossing on log axes
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = (np.log(level) - low) / (high - low)
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def integrate(frequency, density, upper=None):
    """Integral of a one-sided density over the sweep, or up to upper, by the trapezoid rule."""
    frequency, (density,) = _checked(frequency, density)
    if np.any(density < 0):
        raise MeasureError("a noise density can't be negative")
    if upper is not None:
        if not frequency[0] < upper <= frequency[-1]:
            raise MeasureError(f"{upper:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
        inside = frequency < upper
        edge = np.interp(upper, frequency, density)
        frequency = np.append(frequency[inside], upper)
        density = np.append(density[inside], edge)
    return float(np.trapezoid(density, frequency))


def worst(values, sense):
    """Key of the worst value: the least for sense 'min', the greatest for sense 'max'."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise MeasureError("no values to choose the worst from")
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{key} has no finite value ({value})")
    pick = min if sense == "min" else max
    return pick(values, key=values.get)


def low_corner(frequency, magnitude, reference=100e6):
    """Frequency of the first rise through 3 dB below the level at the reference frequency."""
    frequency, (magnitude,) = _checked(frequency, np.abs(magnitude))
    level = level_at(frequency, magnitude, reference) / np.sqrt(2)

    # Take the first upward crossing, as ngspice's meas rise=1 does
    above = magnitude >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    rises = rises[frequency[rises] < reference]
    if len(rises) == 0:
        raise MeasureError(f"the response never rises through 3 dB below its {reference:g} Hz level")
    index = rises[0]

    # Interpolate the crossing on log axes
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = (np.log(level) - low) / (high - low)
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def peaking(frequency, magnitude, reference=100e6):
    """Largest magnitude over the level at the reference frequency, in dB."""
    frequency, (magnitude,) = _checked(frequency, np.abs(magnitude))
    return float(20 * np.log10(np.max(magnitude) / level_at(frequency, magnitude, reference)))
