from measure import metrics, settle, stability
from measure.stability_heavy import difference
from measure.waveform import MeasureError, load, main

# above the heavy-load crossover, below the residue of unequal time steps
LOW_PASS = 5e6

# the fb select is sel1 low and sel0 high
HIGH = 0.9


def fb_selected(wave):
    """Start and end of the fb test step, from the mux selects."""
    on = (wave["v(xldo.sel0)"] > HIGH) & (wave["v(xldo.sel1)"] < HIGH)
    if not on.any():
        raise MeasureError("the fb test step never starts")
    time = wave["time"][on]
    return time[0], time[-1]


def measure(folder):
    figures = settle.figures(folder)
    names = ["time", "v(vout)", "v(lset)", "v(xldo.sel0)", "v(xldo.sel1)"]
    stepped = load(folder / "fb_step.dat", names)
    quiet = load(folder / "fb_step_quiet.dat", names)
    time = stepped["time"]
    steps = stability.edges(time, stepped["v(lset)"])
    start, stop = fb_selected(stepped)
    if not start < steps[0] - 2e-6 or stop < time[-1] - 0.1e-6:
        raise MeasureError(f"the load step at {steps[0]:g} s is not inside the fb step ({start:g} to {stop:g} s)")
    figures["peak_ratio"] = stability.ratio_after_steps(time, difference(stepped, quiet), steps, cutoff=LOW_PASS, disturbance=True)

    stray = load(folder / "fb_stray.dat", ["time", "v(vout)", "v(xldo.sel0)", "v(xldo.sel1)"])
    start, stop = fb_selected(stray)
    level = metrics.average(stray["time"], stray["v(vout)"], 0, start)
    _, during = metrics.window(stray["time"], stray["v(vout)"], start, stop)
    figures["stray_error_mv"] = 1e3 * abs(during - level).max()
    return figures


if __name__ == "__main__":
    main(measure)
