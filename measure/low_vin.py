from measure import metrics, settle
from measure.waveform import MeasureError, load, main

RECORD = 15e-6


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "low_vin.dat", ["time", "v(vout)", "v(vin)", "v(xldo.ea_high)", "v(xldo.vb)", "v(xldo.vset)"])
    time = wave["time"]
    if time[-1] - time[0] < RECORD:
        raise MeasureError(f"the record lasts {1e6 * (time[-1] - time[0]):.1f} us, under the {1e6 * RECORD:.0f} us read")
    start = time[-1] - RECORD
    vout = metrics.window(time, wave["v(vout)"], start, time[-1])[1]
    supply = metrics.average(time, wave["v(vin)"], start, time[-1])
    ea_high = metrics.window(time, wave["v(xldo.ea_high)"], start, time[-1])[1]

    # ea_high's rising edges in the window, each a start path burst
    high = ea_high > 0.5 * supply
    figures["vout_pp_mv"] = 1e3 * (vout.max() - vout.min())
    figures["vout_mean_v"] = metrics.average(time, wave["v(vout)"], start, time[-1])
    figures["ea_high_rises"] = float((high[1:] & ~high[:-1]).sum())
    figures["vb_minus_vset_end_mv"] = 1e3 * metrics.average(time, wave["v(xldo.vb)"] - wave["v(xldo.vset)"], start, time[-1])
    return figures


if __name__ == "__main__":
    main(measure)
