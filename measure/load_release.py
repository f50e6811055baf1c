import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

NOMINAL = 1.8
BAND = 0.02


def release_figures(time, vout, load_current):
    full = load_current.max()
    if full <= 0:
        raise MeasureError("no load current in the record")
    release = metrics.falling_crossing(time, load_current, 0.99 * full)
    later = time > release
    step = metrics.first_rise(time[later], load_current[later], 0.01 * full)

    # the release is judged over the gap, and if VOUT is still outside the band
    # at the return step the gap itself is printed
    gap_time, gap_vout = metrics.window(time, vout, release, step)
    outside = np.abs(gap_vout - NOMINAL) > BAND * NOMINAL
    if outside[-1]:
        back = step - release
    elif outside.any():
        back = gap_time[np.nonzero(outside)[0][-1] + 1] - release
    else:
        back = 0.0

    _, return_vout = metrics.window(time, vout, step, time[-1])
    return {
        "release_peak_v": gap_vout.max(),
        "release_back_us": 1e6 * back,
        "gap_end_v": gap_vout[-1],
        "return_min_v": return_vout.min(),
    }


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "load_release.dat", ["time", "v(vout)", "v(lset)"])
    figures.update(release_figures(wave["time"], wave["v(vout)"], wave["v(lset)"]))
    return figures


if __name__ == "__main__":
    main(measure)
