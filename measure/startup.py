from measure import metrics, settle
from measure.waveform import load, main

BAND = 0.02


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "startup.dat", ["time", "v(vout)", "v(en)", "v(xldo.sel0)", "v(xldo.sel1)", "v(tm_fail)",
                                         "v(xldo.vpump)", "v(xldo.xpump.f1)", "v(xldo.xpump.f2)"])
    # the final value comes from the last correction pass at the same load,
    # because VOUT is still drifting at the end of the start-up record
    level = figures["vout_settled_v"]
    time = wave["time"]
    start = metrics.first_rise(time, wave["v(en)"], 0.5 * wave["v(en)"].max())
    figures["final_v"] = level
    figures["settle_us"] = 1e6 * metrics.settle_time(time, wave["v(vout)"], start, level, BAND)
    figures["select_peak_v"] = max(wave["v(xldo.sel0)"].max(), wave["v(xldo.sel1)"].max(), wave["v(tm_fail)"].max())
    figures["pump_peak_v"] = max(wave["v(xldo.vpump)"].max(), wave["v(xldo.xpump.f1)"].max(), wave["v(xldo.xpump.f2)"].max())
    return figures


if __name__ == "__main__":
    main(measure)
