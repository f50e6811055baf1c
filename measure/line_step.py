import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

RISE_AT = 3e-6
FALL_AT = 44e-6


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "line_step.dat", ["time", "v(vout)", "v(vin)", "v(xldo.vpump)"])
    time = wave["time"]
    if time[-1] < FALL_AT + 30e-6:
        raise MeasureError("the record ends too soon after the falling step")
    level = metrics.average(time, wave["v(vout)"], 0, RISE_AT)

    # excursion after each edge, the sign of the larger side kept
    for name, start, stop in (("rise", RISE_AT, FALL_AT), ("fall", FALL_AT, time[-1])):
        _, vout = metrics.window(time, wave["v(vout)"], start, stop)
        deviation = vout - level
        figures[f"{name}_excursion_mv"] = 1e3 * deviation[np.argmax(np.abs(deviation))]
    offset = wave["v(xldo.vpump)"] - wave["v(vin)"]
    _, after = metrics.window(time, offset, RISE_AT, time[-1])
    figures["pump_offset_lowest_v"] = float(after.min())
    figures["vout_level_v"] = level
    return figures


if __name__ == "__main__":
    main(measure)
