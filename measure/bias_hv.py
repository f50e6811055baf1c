from measure import metrics, settle
from measure.waveform import load, main

NOMINAL = 1.8


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "bias_hv.dat", ["time", "v(vout)", "v(xldo.vb)", "v(xldo.xbias.st)"])
    time = wave["time"]
    start, stop = 2e-6, time[-1]
    vout = metrics.average(time, wave["v(vout)"], start, stop)
    figures["vb_pp_mv"] = 1e3 * metrics.ripple(time, wave["v(xldo.vb)"], start, stop)
    figures["start_node_max_v"] = metrics.window(time, wave["v(xldo.xbias.st)"], start, stop)[1].max()
    figures["vout_error_pct"] = 100 * abs(vout - NOMINAL) / NOMINAL
    return figures


if __name__ == "__main__":
    main(measure)
