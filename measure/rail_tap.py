import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

HIGH = 0.9
CLOCK = 0.5e-6
BAND = 0.01


def selected(wave, first, second):
    """Start and end of the first step in which select first is high and second low."""
    on = (wave[first] > HIGH) & (wave[second] < HIGH)
    if not on.any():
        raise MeasureError(f"the step with {first} high and {second} low never starts")

    # The two select buffers switch a fraction of a nanosecond apart, so the
    # edge from the rail step into the sense step can show one point of the fb
    # code. Only the first stretch is the step.
    start = int(np.argmax(on))
    stop = start + int(np.argmin(on[start:])) if not on[start:].all() else len(on)
    return wave["time"][start], wave["time"][stop - 1]


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "rail_tap.dat", ["time", "v(atest)", "v(xldo.rail_tap)", "v(xldo.sel0)", "v(xldo.sel1)"])
    time = wave["time"]
    fb_start, fb_stop = selected(wave, "v(xldo.sel0)", "v(xldo.sel1)")
    rail_start, rail_stop = selected(wave, "v(xldo.sel1)", "v(xldo.sel0)")
    if fb_stop > rail_start:
        raise MeasureError(f"the fb step ends at {fb_stop:g} s, after the rail step starts at {rail_start:g} s")
    if rail_stop >= time[-1] - 0.1e-6:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the rail step has ended")

    # The tap's settled value is its mean over the second half of the fb step,
    # while the rail gate is open and the tap carries no load. The divider is
    # switched on with the test sequence, so the first half is left to it. The
    # half step holds several pump bursts, so their sawtooth averages out.
    settled = metrics.average(time, wave["v(xldo.rail_tap)"], 0.5 * (fb_start + fb_stop), fb_stop)
    if settled <= 0:
        raise MeasureError(f"the rail tap reads {settled:g} V")

    # ATEST over the step's last clock, which reads a little worse than the
    # final sample that a tester would take
    final = metrics.average(time, wave["v(atest)"], rail_stop - CLOCK, rail_stop)
    figures["error_mv"] = 1e3 * (final - settled)
    figures["tap_v"] = settled

    # the time to 1% is left out where ATEST ends outside it, and the error row judges that case
    step_time, step_atest = metrics.window(time, wave["v(atest)"], rail_start, rail_stop)
    if abs(step_atest[-1] - settled) <= BAND * settled:
        figures["settle_us"] = 1e6 * metrics.settle_time(step_time, step_atest, rail_start, settled, BAND)
    return figures


if __name__ == "__main__":
    main(measure)
