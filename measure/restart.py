from measure import metrics, settle
from measure.waveform import load, main

BAND = 0.02


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "restart.dat", ["time", "v(vout)", "v(en)"])
    time, vout, enable = wave["time"], wave["v(vout)"], wave["v(en)"]

    # the settled level before en falls is the final value, at the same load
    off = metrics.falling_crossing(time, enable, 0.5 * enable.max())
    level = metrics.average(time, vout, off - 3e-6, off)
    later = time > off
    start = metrics.first_rise(time[later], enable[later], 0.5 * enable.max())
    figures["final_v"] = level
    figures["restart_min_v"] = vout[later].min()
    figures["restart_us"] = 1e6 * metrics.settle_time(time, vout, start, level, BAND)
    return figures


if __name__ == "__main__":
    main(measure)
