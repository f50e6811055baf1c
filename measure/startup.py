import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

BAND = 0.02


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "startup.dat", ["time", "v(vout)", "v(en)", "v(xldo.sel0)", "v(xldo.sel1)", "v(tm_fail)",
                                         "v(xldo.vpump)", "v(xldo.xpump.f1)", "v(xldo.xpump.f2)", "v(vin)",
                                         "v(xldo.rail_ok)"])
    # the final value comes from the last correction pass at the same load,
    # because VOUT is still drifting at the end of the start-up record
    level = figures["vout_settled_v"]
    time = wave["time"]
    start = metrics.first_rise(time, wave["v(en)"], 0.5 * wave["v(en)"].max())
    figures["final_v"] = level
    figures["settle_us"] = 1e6 * metrics.settle_time(time, wave["v(vout)"], start, level, BAND)
    figures["select_peak_v"] = max(wave["v(xldo.sel0)"].max(), wave["v(xldo.sel1)"].max(), wave["v(tm_fail)"].max())
    figures["pump_peak_v"] = max(wave["v(xldo.vpump)"].max(), wave["v(xldo.xpump.f1)"].max(), wave["v(xldo.xpump.f2)"].max())

    # VPUMP - VIN at the first sample where rail_ok passes half of VIN after enable
    enabled = time >= start
    rail_ok = wave["v(xldo.rail_ok)"][enabled]
    supply = wave["v(vin)"][enabled]
    setting = (rail_ok[1:] >= 0.5 * supply[1:]) & (rail_ok[:-1] < 0.5 * supply[:-1])
    if rail_ok[0] >= 0.5 * supply[0]:
        raise MeasureError("rail_ok is already set when en rises")
    if not setting.any():
        raise MeasureError("rail_ok never sets after en rises")
    index = 1 + np.argmax(setting)
    figures["rail_ok_at_us"] = 1e6 * (time[enabled][index] - start)
    figures["rail_ok_offset_v"] = wave["v(xldo.vpump)"][enabled][index] - supply[index]
    return figures


if __name__ == "__main__":
    main(measure)
