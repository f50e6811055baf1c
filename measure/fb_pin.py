import numpy as np

from measure import metrics, settle
from measure.fb_step import fb_selected
from measure.waveform import MeasureError, load, main

NOMINAL = 1.8
CLOCK = 0.5e-6


def measure(folder):
    figures = settle.figures(folder)
    names = ["time", "v(vout)", "v(atest)", "v(xldo.xea.fb)", "v(xldo.sel0)", "v(xldo.sel1)"]
    wave = load(folder / "fb_pin.dat", names)
    time = wave["time"]
    start, stop = fb_selected(wave)
    if stop > time[-1] - CLOCK:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the fb step has ended at {stop:g} s")

    # VOUT from the step's start to the record's end, which covers the gate opening again
    _, vout = metrics.window(time, wave["v(vout)"], start, time[-1])
    worst = vout[np.argmax(np.abs(vout - NOMINAL))]
    figures["vout_error_pct"] = 100 * abs(worst - NOMINAL) / NOMINAL
    figures["vout_worst_v"] = worst

    # the reading over the step's last clock, against fb over the same clock
    atest = metrics.average(time, wave["v(atest)"], stop - CLOCK, stop)
    fb = metrics.average(time, wave["v(xldo.xea.fb)"], stop - CLOCK, stop)
    figures["reading_error_mv"] = 1e3 * (atest - fb)
    figures["atest_v"] = atest
    return figures


if __name__ == "__main__":
    main(measure)
