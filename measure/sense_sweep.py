import numpy as np

from measure import metrics, settle
from measure.dropout import plateaus
from measure.waveform import MeasureError, load, main

LEVELS = 7
READ = 5e-6


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "sense_sweep.dat", ["time", "v(vout)", "v(lset)", "i(vforce)", "v(xldo.sel0)", "v(xldo.sel1)"])
    time = wave["time"]

    # the sense step is the one with both selects high
    sensing = np.minimum(wave["v(xldo.sel0)"], wave["v(xldo.sel1)"]) > 0.9
    if not sensing.any():
        raise MeasureError("no sense step in the record")
    step_start, step_stop = time[sensing][0], time[sensing][-1]

    # the last 5 us of each load level inside the step
    spans = []
    for start, stop in plateaus(time, wave["v(lset)"], hold=1.0):
        stop = min(stop, step_stop)
        if stop - READ >= max(start, step_start):
            spans.append((stop - READ, stop))
    if len(spans) != LEVELS:
        raise MeasureError(f"{len(spans)} load levels inside the sense step, not {LEVELS}")
    for span in spans:
        load_current = metrics.average(time, wave["v(lset)"], *span)
        # the tester source takes the sense current in at its positive node
        sense = metrics.average(time, wave["i(vforce)"], *span)
        name = f"{round(load_current * 1e3):g}ma"
        figures[f"sense_{name}_ua"] = 1e6 * sense
        figures[f"sense_error_{name}_pct"] = 100 * (1000 * sense - load_current) / load_current
    return figures


if __name__ == "__main__":
    main(measure)
