import numpy as np

from measure import metrics
from measure.waveform import MeasureError


def edges(time, load_current):
    """Times at which the load crosses its midpoint, in either direction."""
    middle = 0.5 * (load_current.min() + load_current.max())
    above = load_current >= middle
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise MeasureError("no load step in the record")
    return time[1:][changes]


def ratio_after_steps(time, value, steps, quiet_span=2e-6, cutoff=None, gap=0.5e-6, disturbance=False):
    """Worst peak ratio over the windows that follow each step.

    The floor is the swing seen before each step's edge began, so ripple is
    not read as ringing. A low pass at cutoff, where given, takes out
    ripple and edge residue above the ringing frequency.
    """
    if cutoff:
        time, value = metrics.low_pass(time, value, cutoff)
    worst = 0.0
    ends = [step - gap for step in steps[1:]] + [time[-1]]
    for start, stop in zip(steps, ends):
        _, quiet = metrics.window(time, value, start - gap - quiet_span, start - gap)
        floor = 0.75 * (quiet.max() - quiet.min())
        worst = max(worst, metrics.peak_ratio(time, value, start, stop, floor, disturbance))
    return worst
