from measure import metrics, settle
from measure.waveform import MeasureError, load, main

HIGH = 0.9


def stop_window(time, clock):
    """First and last time of the longest run with the clock low."""
    low = clock < HIGH
    longest, start, best = 0.0, None, None
    for index, is_low in enumerate(low):
        if is_low and start is None:
            start = index
        if start is not None and (not is_low or index == len(low) - 1):
            length = time[index] - time[start]
            if length > longest:
                longest, best = length, (time[start], time[index])
            start = None
    if best is None or longest < 10e-6:
        raise MeasureError("the clock never stops for 10 us")
    return best


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "clock_stop.dat", ["time", "v(vout)", "v(xldo.vpump)", "v(clk)"])
    time = wave["time"]
    start, stop = stop_window(time, wave["v(clk)"])
    level = metrics.average(time, wave["v(vout)"], start - 3e-6, start)
    _, during = metrics.window(time, wave["v(vout)"], start, time[-1])
    figures["stop_us"] = 1e6 * (stop - start)
    figures["vout_excursion_mv"] = 1e3 * abs(during - level).max()
    pump_start = metrics.average(time, wave["v(xldo.vpump)"], start - 3e-6, start)
    pump_end = metrics.average(time, wave["v(xldo.vpump)"], stop - 2e-6, stop)
    # the two averages are centred 1.5 us before the stop and 1 us before its end
    elapsed_us = 1e6 * (stop - start) + 0.5
    figures["vpump_droop_mv_per_us"] = 1e3 * (pump_start - pump_end) / elapsed_us
    return figures


if __name__ == "__main__":
    main(measure)
