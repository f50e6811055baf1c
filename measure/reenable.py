import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

NOMINAL = 1.8
BAND = 0.02
BEFORE = 3e-6
LIMIT = 150e-6
STEP_SHARE = 0.5


def enable_edges(time, enable):
    """Times at which en falls and rises, in order."""
    level = 0.5 * enable.max()
    high = enable > level
    changes = np.nonzero(high[1:] != high[:-1])[0] + 1
    falls = [time[index] for index in changes if not high[index]]
    rises = [time[index] for index in changes if high[index]]
    if not falls or not rises or rises[-1] < falls[-1]:
        raise MeasureError("en does not fall and return in the record")
    return falls, rises


def recovery(time, vout, on):
    """Time from en's return until VOUT stays within 2% of 1.8 V.

    The nominal level is the reference, because after a poor re-enable the
    level before the next disable may not have settled yet.
    """
    outside = (np.abs(vout - NOMINAL) > BAND * NOMINAL) & (time >= on)
    if not outside.any():
        return 0.0
    if outside[-1]:
        if time[-1] - on < LIMIT:
            raise MeasureError("record ends outside the band before the limit")
        return time[-1] - on
    return time[np.nonzero(outside)[0][-1] + 1] - on


def load_step(time, load_current, start, stop):
    """Time at which the load current rises halfway through a step between start and stop."""
    step_time, current = metrics.window(time, load_current, start, stop)
    if current.max() - current[0] < 1e-3:
        return None
    return metrics.first_rise(step_time, current, current[0] + STEP_SHARE * (current.max() - current[0]))


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "reenable.dat", ["time", "v(vout)", "v(en)", "v(lset)", "v(xldo.rst_n)"])
    time, vout, reset = wave["time"], wave["v(vout)"], wave["v(xldo.rst_n)"]
    falls, rises = enable_edges(time, wave["v(en)"])

    # a load step between the two disables is judged by VOUT's lowest point before the second
    if len(falls) > 1:
        step = load_step(time, wave["v(lset)"], rises[0], falls[1])
        if step is None:
            raise MeasureError("no load step between the two disables")
        _, after = metrics.window(time, vout, step, falls[1])
        figures["step_min_v"] = after.min()

    back = recovery(time, vout, rises[-1])
    figures["final_v"] = metrics.average(time, vout, falls[-1] - BEFORE, falls[-1])
    figures["return_min_v"] = vout[time >= rises[-1]].min()
    figures["recovery_us"] = 1e6 * back
    figures["reset_low_v"] = reset.min()
    figures["reset_over_v"] = (reset - vout).max()
    return figures


if __name__ == "__main__":
    main(measure)
