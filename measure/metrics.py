import numpy as np
from scipy import signal
from scipy.integrate import trapezoid

from measure.waveform import MeasureError


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return time[keep], value[keep]


def average(time, value, start, stop):
    """Time-weighted mean, so uneven simulator steps do not bias it."""
    time, value = window(time, value, start, stop)
    return trapezoid(value, time) / (time[-1] - time[0])


def ripple(time, value, start, stop):
    """Peak to peak after removing the straight-line drift of the window."""
    time, value = window(time, value, start, stop)
    slope, offset = np.polyfit(time - time[0], value, 1)
    rest = value - (offset + slope * (time - time[0]))
    return rest.max() - rest.min()


def undershoot(time, value, step_time, stop, before=5e-6):
    level = average(time, value, step_time - before, step_time)
    _, after = window(time, value, step_time, stop)
    return level - after.min()


def peaks(deviation, floor):
    """Extremes of alternating sign, switching sign only past the floor, with their indices."""
    found, places = [], []
    sign = 0
    for index, value in enumerate(deviation):
        if sign == 0:
            if abs(value) > floor:
                sign = np.sign(value)
                found.append(value)
                places.append(index)
        elif np.sign(value) == sign:
            if abs(value) > abs(found[-1]):
                found[-1] = value
                places[-1] = index
        elif abs(value) > floor:
            sign = -sign
            found.append(value)
            places.append(index)
    return found, places


def peak_ratio(time, value, step_time, stop, floor, disturbance=False):
    """Largest ratio of an opposite peak to the peak before it, about the final level.

    Swings inside the floor are ripple, not ringing. Where the signal settles
    at a new level, the step itself is the first peak. For a disturbance,
    such as VOUT after a load step, the level before the step is no peak of
    the response, so a first extreme that lies at the window's start is
    dropped and the first peak is the excursion that the step causes. A peak
    under 5% of the largest one, or under five floors, starts no ratio.
    """
    time, value = window(time, value, step_time, stop)
    tail_start = time[0] + 0.8 * (time[-1] - time[0])
    deviation = value - average(time, value, tail_start, time[-1])
    found, places = peaks(deviation, floor)
    if not found:
        raise MeasureError("no swing beyond the floor after the step")
    least = max(5 * floor, 0.05 * max(abs(peak) for peak in found))
    if disturbance and places[0] == np.argmax(np.abs(deviation) > floor):
        found = found[1:]
    ratios = [abs(after) / abs(before) for before, after in zip(found, found[1:]) if abs(before) >= least]
    return max(ratios, default=0.0)


def low_pass(time, value, cutoff):
    """Zero-phase fourth-order low pass on a uniform grid, returned on that grid."""
    step = 1 / (50 * cutoff)
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 50:
        raise MeasureError("record too short for the low pass")
    numerator, denominator = signal.butter(4, 2 * cutoff * step)
    return grid, signal.filtfilt(numerator, denominator, np.interp(grid, time, value))


def settle_time(time, value, start, final, band):
    """Time after start from which value stays within band (a fraction) of final."""
    if time[-1] <= start:
        raise MeasureError("record ends before the start time")
    outside = (np.abs(value - final) > band * abs(final)) & (time >= start)
    if outside[-1]:
        raise MeasureError("value is outside the band at the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - start


def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one frequency over a whole number of its periods, Hann windowed."""
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError("window holds less than one period")
    stop = start + periods / frequency
    grid = np.linspace(start, stop, periods * 400, endpoint=False)
    sampled = np.interp(grid, time, value)
    sampled -= sampled.mean()
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(grid)) / len(grid))
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.sum(weight * sampled * np.cos(phase)) / np.sum(weight)
    quadrature = 2 * np.sum(weight * sampled * np.sin(phase)) / np.sum(weight)
    return float(np.hypot(in_phase, quadrature))


def first_rise(time, value, level):
    """Time of the first sample at which value rises through level."""
    rising = (value[:-1] < level) & (value[1:] >= level)
    if not rising.any():
        raise MeasureError(f"never rises through {level:g}")
    return time[1:][rising][0]


def falling_crossing(x, y, level):
    """First x at which y falls through level, by linear interpolation."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0:
        raise MeasureError(f"never falls below {level:g}")
    i = below[0]
    if i == 0:
        raise MeasureError(f"already below {level:g} at the first point")
    return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])
