from measure import metrics
from measure.waveform import MeasureError, load, main

BAND = 0.02
RAMP_END = 100e-6
FINAL_WINDOW = 10e-6
LOGIC_FLOOR = 0.2

COLUMNS = ["time", "v(vin)", "v(vout)", "v(xldo.rst_n)", "v(xldo.sel0)", "v(xldo.sel1)", "v(tm_fail)",
           "v(xldo.vpump)", "v(xldo.xpump.f1)", "v(xldo.xpump.f2)"]


def release(time, vout, reset):
    """First time at which rst_n reads high against VOUT, once VOUT can carry logic at all."""
    high = (reset > 0.5 * vout) & (vout > LOGIC_FLOOR)
    if not high.any():
        raise MeasureError("rst_n is never released")
    return int(high.argmax())


def measure(folder):
    wave = load(folder / "powerup.dat", COLUMNS)
    time = wave["time"]
    vout = wave["v(vout)"]
    if time[-1] < RAMP_END + FINAL_WINDOW:
        raise MeasureError("record ends before the ramp has finished")

    # no settled run is allowed here, so the final value is the record's last 10 us
    level = metrics.average(time, vout, time[-1] - FINAL_WINDOW, time[-1])
    reset = wave["v(xldo.rst_n)"]
    released = release(time, vout, reset)
    return {
        "final_v": level,
        "settle_us": 1e6 * metrics.settle_time(time, vout, RAMP_END, level, BAND),
        "release_fraction": vout[released] / level,
        "reset_low_v": reset.min(),
        "reset_over_v": (reset - vout).max(),
        "select_peak_v": max(wave["v(xldo.sel0)"].max(), wave["v(xldo.sel1)"].max(), wave["v(tm_fail)"].max()),
        "pump_peak_v": max(wave["v(xldo.vpump)"].max(), wave["v(xldo.xpump.f1)"].max(), wave["v(xldo.xpump.f2)"].max()),
    }


if __name__ == "__main__":
    main(measure)
