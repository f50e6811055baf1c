from measure import metrics, settle
from measure.waveform import MeasureError, load, main

# windows of the final run, set by the deck's load and test timing
SENSE_50MA_WINDOW = (12.6e-6, 13.55e-6)
SENSE_20MA_WINDOW = (25.1e-6, 26.05e-6)


def sense_error(time, sense, load_current, span):
    expected = metrics.average(time, load_current, *span) / 1000
    if expected <= 0:
        raise MeasureError(f"no load current between {span[0]:g} and {span[1]:g} s")
    return 100 * (metrics.average(time, sense, *span) - expected) / expected


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "mismatch.dat", ["time", "v(vout)", "v(lset)", "i(vforce)", "v(xldo.sel0)", "v(xldo.sel1)"])
    time = wave["time"]
    # the tester source takes the sense current in at its positive node
    sense = wave["i(vforce)"]
    for span in (SENSE_20MA_WINDOW, SENSE_50MA_WINDOW):
        _, sel0 = metrics.window(time, wave["v(xldo.sel0)"], *span)
        _, sel1 = metrics.window(time, wave["v(xldo.sel1)"], *span)
        if min(sel0.min(), sel1.min()) < 0.9:
            raise MeasureError(f"the sense step is not on between {span[0]:g} and {span[1]:g} s")
    # the last correction pass holds the settled circuit at 10 mA
    figures["vout_10ma_v"] = figures["vout_settled_v"]
    figures["sense_error_20ma_pct"] = sense_error(time, sense, wave["v(lset)"], SENSE_20MA_WINDOW)
    figures["sense_error_50ma_pct"] = sense_error(time, sense, wave["v(lset)"], SENSE_50MA_WINDOW)
    return figures


if __name__ == "__main__":
    main(measure)
