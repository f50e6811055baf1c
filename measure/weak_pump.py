from measure import metrics
from measure.waveform import MeasureError, load, main

COLUMNS = ["time", "v(vout)", "v(xldo.vpump)", "v(xldo.rail_ok)", "v(xldo.rail_high)", "v(xldo.rst_n)",
           "v(tm_start)", "v(tm_fail)"]


def measure(folder):
    wave = load(folder / "weak_pump.dat", COLUMNS)
    time = wave["time"]
    vout = wave["v(vout)"]
    level = metrics.average(time, vout, time[-1] - 5e-6, time[-1])
    if level < 1.0:
        raise MeasureError(f"VOUT ends at {level:.3f} V, so the sequencer never ran")

    # the first tm_start edge after rst_n is released starts the test, and a
    # run from the settled loop starts released
    reset = wave["v(xldo.rst_n)"]
    released = time[0] if reset[0] > 0.5 * level else metrics.first_rise(time, reset, 0.5 * level)
    after = time > released
    start = metrics.first_rise(time[after], wave["v(tm_start)"][after], 0.5 * wave["v(tm_start)"].max())
    tested = time > start
    return {
        "release_us": 1e6 * released,
        "test_start_us": 1e6 * start,
        "rail_high_peak_v": wave["v(xldo.rail_high)"][tested].max(),
        "vpump_end_v": metrics.average(time, wave["v(xldo.vpump)"], time[-1] - 5e-6, time[-1]),
        "tm_fail_fraction": wave["v(tm_fail)"][tested].max() / level,
    }


if __name__ == "__main__":
    main(measure)
