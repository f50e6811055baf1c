import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

NOMINAL = 1.8

# VOUT must have stopped moving over the last 10 us, or the record ends before the level is decided
LAST = 10e-6
DRIFT = 1e-3


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "push.dat", ["time", "v(vout)", "v(lset)"])
    time, vout, load_current = wave["time"], wave["v(vout)"], wave["v(lset)"]
    pushed = load_current < 0.5 * load_current.min()
    if load_current.min() > -0.5e-3 or not pushed.any():
        raise MeasureError("no current is pushed into VOUT")
    start = time[np.argmax(pushed)]
    if time[-1] - start < 2 * LAST:
        raise MeasureError(f"the record ends {1e6 * (time[-1] - start):.1f} us after the push")

    _, after = metrics.window(time, vout, start, time[-1])
    worst = after[np.argmax(np.abs(after - NOMINAL))]
    figures["vout_error_pct"] = 100 * abs(worst - NOMINAL) / NOMINAL
    figures["vout_worst_v"] = worst

    # the level is only read once VOUT has stopped, unless it has already left 2%
    _, tail = metrics.window(time, vout, time[-1] - LAST, time[-1])
    drift = tail.max() - tail.min()
    if drift > DRIFT and figures["vout_error_pct"] < 2:
        raise MeasureError(f"VOUT still moves by {1e3 * drift:.2f} mV over the record's last 10 us")
    figures["vout_end_v"] = tail[-1]
    return figures


if __name__ == "__main__":
    main(measure)
